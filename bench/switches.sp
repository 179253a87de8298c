SOLACE switches bench: phase order, non-overlap and comparator reset timing
.include $ROOT/cells/wires.sp

.param t=83.333n
Vdd vdda 0 {vdd}

* references and input through their board impedances
Vcm vcm_src 0 {0.5*vdd}
Rcm vcm_src vcm 10
Vrefp vrefp_src 0 {0.5*vdd+0.4}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {0.5*vdd-0.4}
Rrefn vrefn_src vrefn 10
Vinp vinp_src 0 {0.5*vdd+0.2}
Rinp vinp_src vinp 100
Vinn vinn_src 0 {0.5*vdd-0.2}
Rinn vinn_src vinn 100

* OTA stand-in: closed-loop output resistance and input loading
Roap oap vcm 2.5k
Roan oan vcm 2.5k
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

* control in its own timing: sample (clocks 0 and 1), two cycles, then the next sample
Vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n {t/2-0.2n} {t})
Vsamp samp 0 pwl(0 {vdd} {2*t+1n} {vdd} {2*t+1.2n} 0 {6*t+1n} 0 {6*t+1.2n} {vdd})
Vlvl lvl 0 pwl(0 0 {3*t+1n} 0 {3*t+1.2n} {vdd} {4*t+1n} {vdd} {4*t+1.2n} 0
+ {5*t+1n} 0 {5*t+1.2n} {vdd} {6*t+1n} {vdd} {6*t+1.2n} 0)
Vbank bank 0 pwl(0 0 {4*t+1n} 0 {4*t+1.2n} {vdd} {6*t+1n} {vdd} {6*t+1.2n} 0)
Vsela_p sela_p 0 0
Vsela_m sela_m 0 pwl(0 0 {3.5*t+1n} 0 {3.5*t+1.2n} {vdd})
Vselb_p selb_p 0 pwl(0 0 {1.5*t+1n} 0 {1.5*t+1.2n} {vdd})
Vselb_m selb_m 0 0
Vcclk cclk 0 pwl(0 0 {t+1n} 0 {t+1.2n} {vdd} {2*t+1n} {vdd} {2*t+1.2n} 0
+ {2.5*t+1n} 0 {2.5*t+1.2n} {vdd} {4*t+1n} {vdd} {4*t+1.2n} 0
+ {4.5*t+1n} 0 {4.5*t+1.2n} {vdd} {6*t+1n} {vdd} {6*t+1.2n} 0)
Vpd pd 0 0

Xswitches clk samp lvl bank sela_p sela_m selb_p selb_m cclk pd comp_clk ph_a ph_r
+ vinp vinn vrefp vrefn vcm resp resn sump sumn oap oan
+ cai_p cao_p cbi_p cbo_p cai_n cao_n cbi_n cbo_n vdda 0 switches
Xcaps cai_p cao_p cbi_p cbo_p sump resp cai_n cao_n cbi_n cbo_n sumn resn 0 caparray
Xwires_caps cai_p cao_p cbi_p cbo_p cai_n cao_n cbi_n cbo_n 0 wires_caparray

.control
set num_threads=1
tran 0.1n 600n 0 2n
let tclk = 83.333e-9
let on_level = 0.9
let t_samp_end = 2*tclk
let t_ls1 = 3*tclk
let t_est2 = 4*tclk
let t_next = 6*tclk

* sample to estimate: tie (inner) off before input (outer) off, reset only after the direct switch drives res
meas tran tie_off when v(xswitches.gn_tie)=0.18 fall=1 from=$&t_samp_end
meas tran in_off when v(xswitches.gn_in)=1.62 fall=1 from=$&t_samp_end
meas tran dir_on1 when v(xswitches.gn_dir)=0.9 rise=1 from=$&t_samp_end
meas tran reset1 when v(comp_clk)=0.9 fall=1 from=$&t_samp_end

* estimate to level shift: direct switch fully off before the CLS inner plate meets the OTA output
meas tran dir_off when v(xswitches.gn_dir)=0.18 fall=1 from=$&t_ls1
meas tran cls_oa_on when v(xswitches.gn_aoa)=0.18 rise=1 from=$&t_ls1

* level shift to estimate and level shift to sample: reset after res is driven again
meas tran dir_on2 when v(xswitches.gn_dir)=0.9 rise=1 from=$&t_est2
meas tran reset2 when v(comp_clk)=0.9 fall=1 from=$&t_est2
meas tran in_on3 when v(xswitches.gn_in)=0.9 rise=1 from=$&t_next
meas tran reset3 when v(comp_clk)=0.9 fall=1 from=$&t_next

let inner_lead = in_off - tie_off
let cls_gap = cls_oa_on - dir_off
let margin1 = reset1 - dir_on1
let margin2 = reset2 - dir_on2
let margin3 = reset3 - in_on3
let gaps = vector(2)
let gaps[0] = inner_lead
let gaps[1] = cls_gap
let margins = vector(3)
let margins[0] = margin1
let margins[1] = margin2
let margins[2] = margin3
let nonoverlap_ns = 1e9*vecmin(gaps)
let reset_margin_ns = 1e9*vecmin(margins)
print nonoverlap_ns reset_margin_ns
.endc
.end
