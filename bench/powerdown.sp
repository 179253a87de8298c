SOLACE power-down bench: analog current held in power-down
.include $ROOT/cells/wires.sp
.include $ROOT/cells/cls_stage.sp
.include $ROOT/cells/adc_core.sp
.include $ROOT/bench/solace_logic.sp
.include $ROOT/bench/adc_board.sp
.include $ROOT/bench/adc_harness.sp

Vdd vdda 0 {vdd}
Vinp vin_p 0 {0.5*vdd+0.2}
Vinn vin_n 0 {0.5*vdd-0.2}

* tight = 1 runs the convergence study's tighter tolerances
.param tight=0
.csparam tight={tight}

* A conversion is started and aborted by pd after three comparator strobes, which leave both
* comparator latches in a defined state. pd is then held high, first with the clock running and
* then with the clock stopped in its low phase, as a hub may leave it.
* Release reset before the first clock edge, because the control leaves reset on the second edge.
Vclk_free clk_free 0 pulse(0 {vdd} 10n 1n 1n 40.667n 83.333n)
Vclk_on clk_on 0 pwl(0 1 3070n 1 3071n 0)
Bclk clk 0 V = v(clk_free) * v(clk_on)
Vrst rst_n 0 pwl(0 0 5n 0 6n {vdd})
Vstart start 0 pwl(0 0 150n 0 151n {vdd} 300n {vdd} 301n 0)
Vpd pd 0 pwl(0 0 600n 0 601n {vdd})

Xadc vin_p vin_n clk rst_n start pd code fine valid vdda 0 adc_harness

.control
set num_threads=1
save i(Vdd)

* select Gear at trtol 7, or the study's tighter tolerances
let tmax = 5n
option method=gear
set xtrtol=7
if tight > 0
  option reltol=3e-4
  set xtrtol=1
  let tmax = 2n
end
tran 1n 4.1u 0 $&tmax
rusage all

* average over twelve clock periods from 1.4 us after pd, once the bias has collapsed, then
* over the last 0.8 us with the clock stopped; the row holds the larger
meas tran supply_running avg i(Vdd) from=2010.5n to=3010.5n
meas tran supply_stopped avg i(Vdd) from=3300n to=4100n
let running = -supply_running*1e6
let stopped = -supply_stopped*1e6
let analog = running
if stopped > running
  let analog = stopped
end
echo "analog_running_ua = $&running"
echo "analog_stopped_ua = $&stopped"
echo "analog_ua = $&analog"
.endc
.end
