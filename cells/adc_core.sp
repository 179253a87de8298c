* SOLACE analog core
.subckt adc_core vinp vinn vrefp vrefn vthp vthn pd clk samp lvl bank
+ sela_p sela_m selb_p selb_m cclk d_hi d_lo vdda vssa

Xbias pd vbn vbnc vbp vbpc vbcm vcm vdda vssa bias

Xstage clk samp lvl bank sela_p sela_m selb_p selb_m cclk pd comp_clk
+ vinp vinn vrefp vrefn vcm vbn vbnc vbp vbpc vbcm resp resn vdda vssa cls_stage

* decisions at +Vref/4 and -Vref/4
Xcomp_hi resp resn vthp vthn comp_clk d_hi d_hi_b vdda vssa comparator
Xcomp_lo resp resn vthn vthp comp_clk d_lo d_lo_b vdda vssa comparator

Xwires_top vbn vbnc vbp vbpc vbcm vcm vthp vthn comp_clk d_hi d_lo vssa wires_top
.ends adc_core
