SOLACE wake bench: first conversion 1 us after power-down release
.include $ROOT/cells/wires.sp
.include $ROOT/cells/cls_stage.sp
.include $ROOT/cells/adc_core.sp
.include $ROOT/bench/solace_logic.sp
.include $ROOT/bench/adc_board.sp
.include $ROOT/bench/adc_harness.sp

* input of 448 LSB, where a gain still settling shows most
.param lsb={1.6/1024}
.param vin={448*lsb}

Vdd vdda 0 {vdd}

* tight = 1 runs the convergence study's tighter tolerances
.param tight=0
.csparam tight={tight}

Vinp vin_p 0 {0.5*vdd+0.5*vin}
Vinn vin_n 0 {0.5*vdd-0.5*vin}

* A conversion is started and aborted by pd in the low phase of its clock 4, when the clock
* stops as a hub would stop it. pd is released 335 ns later with the clock restarted, and the
* start comes 1 us after that, then back to back.
* Release reset before the first clock edge, because the control leaves reset on the second edge.
Vclk_free clk_free 0 pulse(0 {vdd} 10n 1n 1n 40.667n 83.333n)
Vclk_on clk_on 0 pwl(0 1 640n 1 641n 0 975n 0 976n 1)
Bclk clk 0 V = v(clk_free) * v(clk_on)
Vrst rst_n 0 pwl(0 0 5n 0 6n {vdd})
Vpd pd 0 pwl(0 0 640n 0 641n {vdd} 975n {vdd} 976n 0)
Vstart start 0 pwl(0 0 200n 0 201n {vdd} 280n {vdd} 281n 0 1975n 0 1976n {vdd})

Xadc vin_p vin_n clk rst_n start pd code fine valid vdda 0 adc_harness

* No initial condition: the power-down pull empties the vcm decoupling within the 335 ns, and
* cmc keeps what the aborted conversion left. A start from vcm and cmc at zero with the
* converter running took over an hour a run, at about 57 Newton iterations a time point.

.control
set num_threads=1
save v(code) v(valid) v(xadc.xcore.vcm) v(xadc.xcore.xstage.cmc) v(xadc.samp) v(xadc.lvl)

* select Gear at trtol 7, or the study's tighter tolerances
* Trapezoidal integration at trtol 7 steps over the comparator clock edge and the latch
* regeneration in one step, which gave wrong decisions.
let tmax = 5n
option method=gear
set xtrtol=7
if tight > 0
  option reltol=3e-4
  set xtrtol=1
  let tmax = 2n
end
tran 0.5n 8.2u 0 $&tmax
rusage all

* state left by the abort, and vcm and cmc at release
meas tran samp_in_pd find v(xadc.samp) at=970n
meas tran lvl_in_pd find v(xadc.lvl) at=970n
meas tran vcm_release find v(xadc.xcore.vcm) at=975n
meas tran cmc_release find v(xadc.xcore.xstage.cmc) at=975n
echo "wake: samp $&samp_in_pd V, lvl $&lvl_in_pd V in power-down; vcm $&vcm_release V, cmc $&cmc_release V at release"

* first valid, which must come from the conversion started after release
meas tran valid_first when v(valid)=0.9 rise=1
echo "1.976e-6 $&valid_first" > valid.dat

meas tran first find v(code) when v(valid)=0.9 fall=1
meas tran second find v(code) when v(valid)=0.9 fall=2
meas tran settled find v(code) when v(valid)=0.9 fall=3
echo "1 $&first" > wake.dat
echo "2 $&second" >> wake.dat
echo "3 $&settled" >> wake.dat
.endc
.end
