SOLACE switches bench: phase order, non-overlap and comparator reset timing
.include $ROOT/cells/wires.sp

.param t=83.333n
.csparam vdd_value={vdd}
Vdd vdda 0 {vdd}

* references and input through their board impedances
Vcm vcm_src 0 {0.5*vdd}
Rcm vcm_src vcm 10
Vrefp vrefp_src 0 {0.5*vdd+0.4}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {0.5*vdd-0.4}
Rrefn vrefn_src vrefn 10
Vinp vinp_src 0 {0.5*vdd+0.4}
Rinp vinp_src vinp 100
Vinn vinn_src 0 {0.5*vdd-0.4}
Rinn vinn_src vinn 100

* OTA stand-in at full swing, closed-loop output resistance and input loading
* The p side sits at the top of the range, where its PMOS halves conduct longest, and the n
* side at the bottom, where its NMOS halves do.
Voap oap_src 0 {0.5*vdd+0.4}
Voan oan_src 0 {0.5*vdd-0.4}
Roap oap oap_src 2.5k
Roan oan oan_src 2.5k
Csump sump 0 50f
Csumn sumn 0 50f
Rsump sump vcm 10Meg
Rsumn sumn vcm 10Meg

* loads of the comparator clock, the CMFB phases and res
Ccomp_clk comp_clk 0 40f
Cph_a ph_a 0 20f
Cph_r ph_r 0 20f
Cresp resp 0 20f
Cresn resn 0 20f

* control in its own timing: a sample (clocks 0 and 1), six cycles, then the next sample
* Decisions +1, -1, 0, 0, -1, +1 put every DAC switch of both banks on at least once.
Vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n {t/2-0.2n} {t})
Vsamp samp 0 pwl(0 {vdd} {2*t+1n} {vdd} {2*t+1.2n} 0 {14*t+1n} 0 {14*t+1.2n} {vdd})
Vlvl lvl 0 pwl(0 0
+ {3*t+1n} 0 {3*t+1.2n} {vdd} {4*t+1n} {vdd} {4*t+1.2n} 0
+ {5*t+1n} 0 {5*t+1.2n} {vdd} {6*t+1n} {vdd} {6*t+1.2n} 0
+ {7*t+1n} 0 {7*t+1.2n} {vdd} {8*t+1n} {vdd} {8*t+1.2n} 0
+ {9*t+1n} 0 {9*t+1.2n} {vdd} {10*t+1n} {vdd} {10*t+1.2n} 0
+ {11*t+1n} 0 {11*t+1.2n} {vdd} {12*t+1n} {vdd} {12*t+1.2n} 0
+ {13*t+1n} 0 {13*t+1.2n} {vdd} {14*t+1n} {vdd} {14*t+1.2n} 0)
Vbank bank 0 pwl(0 0
+ {4*t+1n} 0 {4*t+1.2n} {vdd} {6*t+1n} {vdd} {6*t+1.2n} 0
+ {8*t+1n} 0 {8*t+1.2n} {vdd} {10*t+1n} {vdd} {10*t+1.2n} 0
+ {12*t+1n} 0 {12*t+1.2n} {vdd} {14*t+1n} {vdd} {14*t+1.2n} 0)
Vsela_p sela_p 0 pwl(0 0 {11.5*t+1n} 0 {11.5*t+1.2n} {vdd})
Vsela_m sela_m 0 pwl(0 0 {3.5*t+1n} 0 {3.5*t+1.2n} {vdd} {7.5*t+1n} {vdd} {7.5*t+1.2n} 0)
Vselb_p selb_p 0 pwl(0 0 {1.5*t+1n} 0 {1.5*t+1.2n} {vdd} {5.5*t+1n} {vdd} {5.5*t+1.2n} 0)
Vselb_m selb_m 0 pwl(0 0 {9.5*t+1n} 0 {9.5*t+1.2n} {vdd})
Vcclk cclk 0 pwl(0 0 {t+1n} 0 {t+1.2n} {vdd} {2*t+1n} {vdd} {2*t+1.2n} 0
+ {2.5*t+1n} 0 {2.5*t+1.2n} {vdd} {4*t+1n} {vdd} {4*t+1.2n} 0
+ {4.5*t+1n} 0 {4.5*t+1.2n} {vdd} {6*t+1n} {vdd} {6*t+1.2n} 0
+ {6.5*t+1n} 0 {6.5*t+1.2n} {vdd} {8*t+1n} {vdd} {8*t+1.2n} 0
+ {8.5*t+1n} 0 {8.5*t+1.2n} {vdd} {10*t+1n} {vdd} {10*t+1.2n} 0
+ {10.5*t+1n} 0 {10.5*t+1.2n} {vdd} {12*t+1n} {vdd} {12*t+1.2n} 0
+ {12.5*t+1n} 0 {12.5*t+1.2n} {vdd} {14*t+1n} {vdd} {14*t+1.2n} 0
+ {15*t+1n} 0 {15*t+1.2n} {vdd})
Vpd pd 0 0

Xswitches clk samp lvl bank sela_p sela_m selb_p selb_m cclk pd comp_clk ph_a ph_r
+ vinp vinn vrefp vrefn vcm resp resn sump sumn oap oan
+ cai_p cao_p cbi_p cbo_p cai_n cao_n cbi_n cbo_n vdda 0 switches
Xcaps cai_p cao_p cbi_p cbo_p sump resp cai_n cao_n cbi_n cbo_n sumn resn 0 caparray
Xwires_caps cai_p cao_p cbi_p cbo_p cai_n cao_n cbi_n cbo_n 0 wires_caparray

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the record runs into the strobe of the next sample, so that its reset ends inside it
tran 0.1n 1300n 0 0.5n
let tclk = 83.333e-9
let half = vdd_value/2

* comparator reset only after res is driven again: at the end of the sample, of a level shift
* and before the next sample
let t_samp_end = 2*tclk
let t_est2 = 4*tclk
let t_next = 14*tclk
meas tran dir_on1 when v(xswitches.gn_dir)=$&half rise=1 from=$&t_samp_end
meas tran reset1 when v(comp_clk)=$&half fall=1 from=$&t_samp_end
meas tran dir_on2 when v(xswitches.gn_dir)=$&half rise=1 from=$&t_est2
meas tran reset2 when v(comp_clk)=$&half fall=1 from=$&t_est2
meas tran in_on3 when v(xswitches.gn_in)=$&half rise=1 from=$&t_next
meas tran reset3 when v(comp_clk)=$&half fall=1 from=$&t_next
let margins = vector(3)
let margins[0] = reset1 - dir_on1
let margins[1] = reset2 - dir_on2
let margins[2] = reset3 - in_on3
let reset_margin_ns = 1e9*vecmin(margins)
print reset_margin_ns

* each of those resets must also last until the strobe: a reset that starts too late to end
* before the comparator clock rises again is too short to clear the latch, or never happens
meas tran reset_end1 when v(comp_clk)=$&half rise=1 from=$&reset1
meas tran reset_end2 when v(comp_clk)=$&half rise=1 from=$&reset2
meas tran reset_end3 when v(comp_clk)=$&half rise=1 from=$&reset3
let widths = vector(3)
let widths[0] = reset_end1 - reset1
let widths[1] = reset_end2 - reset2
let widths[2] = reset_end3 - reset3
let reset_width_ns = 1e9*vecmin(widths)
print reset_width_ns

* gates and terminals of every signal switch for the non-overlap post script
wrdata switches.dat vdda vinp vinn resp resn oap oan sump sumn vcm vrefp vrefn
+ cai_p cai_n cao_p cao_n cbi_p cbi_n cbo_p cbo_n
+ xswitches.gn_in xswitches.gp_in xswitches.gn_tie xswitches.gp_tie
+ xswitches.gn_dir xswitches.gp_dir
+ xswitches.gn_avcm xswitches.gp_avcm xswitches.gn_aoa xswitches.gp_aoa
+ xswitches.gn_asum xswitches.gp_asum xswitches.gn_ares xswitches.gp_ares
+ xswitches.gn_ap xswitches.gp_ap xswitches.gn_am xswitches.gp_am xswitches.gn_az xswitches.gp_az
+ xswitches.gn_bvcm xswitches.gp_bvcm xswitches.gn_boa xswitches.gp_boa
+ xswitches.gn_bsum xswitches.gp_bsum xswitches.gn_bres xswitches.gp_bres
+ xswitches.gn_bp xswitches.gp_bp xswitches.gn_bm xswitches.gp_bm xswitches.gn_bz xswitches.gp_bz
.endc
.end
