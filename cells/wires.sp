* Estimated wire loads
* Capacitance only, to vssa, from a floorplan estimate of the stage. A block
* that is drawn and extracted drops its subcircuit here.

* amplifier, CMFB and stage nodes
.subckt wires_stage sump sumn oap oan resp resn cmc ph_a ph_r vcm vssa
* summing nodes kept short, every fF lowers the feedback factor
Csump sump vssa 8f
Csumn sumn vssa 8f
Coap oap vssa 15f
Coan oan vssa 15f
* res runs to both comparators and three banks
Cresp resp vssa 25f
Cresn resn vssa 25f
Ccmc cmc vssa 5f
Cpha ph_a vssa 10f
Cphr ph_r vssa 10f
Cvcm vcm vssa 40f
.ends wires_stage

* MIM bottom plates and top-plate straps
.subckt wires_caparray cai_p cao_p cbi_p cbo_p cai_n cao_n cbi_n cbo_n vssa
* bottom plate of four 250 fF units: 512 um2 of met3, about 14 fF from area and
* perimeter, doubled for the straps to the switches
Ccao_p cao_p vssa 30f
Ccbo_p cbo_p vssa 30f
Ccao_n cao_n vssa 30f
Ccbo_n cbo_n vssa 30f
Ccai_p cai_p vssa 5f
Ccbi_p cbi_p vssa 5f
Ccai_n cai_n vssa 5f
Ccbi_n cbi_n vssa 5f
.ends wires_caparray

* bias lines, thresholds and comparator clock
.subckt wires_top vbn vbnc vbp vbpc vbcm vcm vthp vthn comp_clk d_hi d_lo vssa
Cvbn vbn vssa 20f
Cvbnc vbnc vssa 20f
Cvbp vbp vssa 20f
Cvbpc vbpc vssa 20f
Cvbcm vbcm vssa 20f
Cvcm vcm vssa 30f
Cvthp vthp vssa 15f
Cvthn vthn vssa 15f
Ccomp_clk comp_clk vssa 20f
Cd_hi d_hi vssa 5f
Cd_lo d_lo vssa 5f
.ends wires_top
