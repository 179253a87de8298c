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

* one conversion leaves every latch in a defined state, then pd is held high with the clock running
Vclk clk 0 pulse(0 {vdd} 10n 1n 1n 40.667n 83.333n)
Vrst rst_n 0 pwl(0 0 50n 0 51n {vdd})
Vstart start 0 pwl(0 0 1450n 0 1451n {vdd} 1600n {vdd} 1601n 0)
Vpd pd 0 pwl(0 0 3600n 0 3601n {vdd})

Xadc vin_p vin_n clk rst_n start pd code valid vdda 0 adc_harness

.control
set num_threads=1
save i(Vdd) v(valid)
tran 1n 9.1u 0 5n

* average over whole clock periods once the bias has collapsed
meas tran supply avg i(Vdd) from=5010.5n to=9010.5n
meas tran valid_count max v(valid) from=3000n to=3600n
let analog = -supply*1e6
echo "analog_ua = $&analog"
echo "burst_valid_v = $&valid_count"
.endc
.end
