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

* clock and start keep running, pd held high throughout
Vclk clk 0 pulse(0 {vdd} 10n 1n 1n 40.667n 83.333n)
Vrst rst_n 0 pwl(0 0 50n 0 51n {vdd})
Vpd pd 0 {vdd}
Vstart start 0 pwl(0 0 500n 0 501n {vdd})

Xadc vin_p vin_n clk rst_n start pd code valid vdda 0 adc_harness

.control
set num_threads=1
save i(Vdd) v(valid)
tran 1n 6u

* average over whole clock periods once the start-up transient is gone
meas tran supply avg i(Vdd) from=2010.5n to=5843.8n
meas tran valid_peak max v(valid) from=500n to=6u
let analog = -supply*1e6
echo "analog_ua = $&analog"
echo "valid_peak_v = $&valid_peak"
.endc
.end
