# SOLACE

SOLACE is a 10-bit, 500 kS/s cyclic ADC hard macro for SKY130, made for a sensor hub that powers the converter down between bursts. A single fully differential gain-of-2 stage resolves 1.5 bits per cycle and uses correlated level shifting (CLS): three equal capacitor banks per side rotate roles, so the CLS capacitor of one cycle holds the residue for the next and no separate sample-and-hold is needed. One conversion is a sample cycle and 11 residue cycles of two 12 MHz clocks each. Full scale is 1.6 Vpp differential around vdda/2, with a 0.8 V reference.

```
 vinp/vinn --> switches --> caparray (CA, CB, CF per side) <--> ota + cmfb --> res --> comp_hi, comp_lo
                  ^                                                                     |
 vrefp/vrefn -----+             bias (pd) --> ota, cmfb, vcm                            v
 clk, start, pd --> solace_ctrl (SystemVerilog) <-------------------------------- d_hi, d_lo
                  +--> phases and per-bank DAC selects --> switches        data[9:0], valid
```

Every analog block is hand-written SPICE on the PDK's devices under `cells/`, and the control is synthesisable SystemVerilog in `rtl/solace_ctrl.sv`. In simulation the control runs in ngspice's d_cosim (Icarus) and drives the transistor switch network through bridges with 0.2 ns edges.

## Results

Every figure below is from transistor-level simulation of the schematics (with junction areas and estimated wire loads, no layout yet), taken from the clean-clone `.ci/run` of commit 9cf7abc on 2026-12-20. That run's verdict was FAIL for one reason only: its pending list still held the power-down row, which the next commit removed because the row is now met. The worst value over the four corners (tt, ss_cold, ss_hot, ff_hot) is given, or the only corner where the row applies.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| First-cycle residue error, offset removed | at most 0.78 mV | 0.371 mV | ss_cold | met |
| First-cycle residue error, 30 mismatch samples | at most 0.78 mV | 0.211 mV | tt sample 12 | met |
| Eight DC codes against the endpoint line, typical | at most 1 LSB | 0 LSB | tt | met |
| Eight DC codes against the endpoint line, every corner | at most 2 LSB | 0.74 LSB | ss_hot | met |
| Offset, untrimmed | reported | 0 LSB | tt | reported |
| Gain error, untrimmed | reported | 0 % | tt | reported |
| OTA phase margin | at least 60 deg | 85.2 deg | ff_hot | open: not measured at ss_hot |
| CMFB phase margin | at least 45 deg | 136.7 deg | tt | open: not measured at ss_hot |
| Bias start-up to 1 % | at most 1000 ns | 602 ns | ss_hot | met |
| Code 1 us after power-down release | at most 2 LSB | 0 LSB | tt | met |
| Active analog current | at most 1.5 mA | 0.301 mA | tt | met |
| Analog power-down current | at most 5 uA | 2.53 uA | ff_hot | met |
| SNDR near Nyquist, DNL, model agreement | see `signoff/pending` | | | open: model not built |
| Comparator trip error (own row) | at most 10 mV | 4.5 mV | ss_cold | met |
| Comparator trip spread, 3 sigma of 30 samples (own row) | at most 40 mV | 24.6 mV | tt, 3sigma of 30 samples | met |
| Comparator kickback (own row) | at most 15 mV | 5.49 mV | ff_hot | met |
| Switch non-overlap (own row) | at least 2 ns | 2.07 ns | ff_hot | met |
| Comparator reset after res is driven (own row) | at least 0 ns | 3.59 ns | tt | met |

The phase margins at ss_hot are missing because the common-mode loop of the level-shift network has no unity-gain crossover there, where the OTA gain at ±0.4 V per side falls to 46.9 dB. They stay open in `signoff/pending` together with the parts that are not built yet.

At typical the eight codes are exactly the ideal ones (input in LSB plus 512): 13, 141, 383, 472, 565, 639, 813 and 1011.

The whole converter runs in one ngspice deck (`bench/convert.sp`): every analog block as transistors, the control in d_cosim, and board-side sources with their impedances.

## Running it

You need the project's sign-off command, `signoff`, on the PATH, together with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog and Tcl. Only a run that ends in `SIGNOFF PASS` is signed off. The list of what is still open is `signoff/pending`, and every run prints it.

Run eight conversions at typical on transistors and print their codes:

```
make demo
```

Run the tests (unit tests of the bench measurements and of the control, then `signoff run` on every configuration in `signoff/`):

```
make test
```

CI runs `.ci/run`, which builds everything from source with `make` and then runs `make test`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one analog block a file, the stage and core netlists, and the estimated wire loads |
| `rtl/` | the control logic |
| `bench/` | testbench decks, their Tcl post scripts and the d_cosim wrapper |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the control test in Icarus, and their cases |
| `doc/` | the design-review table and the design notes |

## Bench run time

These are the run times of one run of each bench at typical, measured in the same CI run with eight runs sharing the eight cores. They are a benchmark and are not checked in CI.

| Bench | Budget | Measured |
|---|---|---|
| residue | 1.5 min | 5.9 min |
| loop | 30 s | 54 s |
| comparator | 15 s | 9 s |
| startup | 20 s | 30 s |
| convert | 5 min | 25.8 min |
| wake | 4 min | 10.6 min |
| powerdown (ff_hot only) | 1 min | 7.7 min |
| switches | none | 20 s |

The whole CI run took 50 minutes on eight cores, above the 30-minute aim. The converter simulates at about 100 s of CPU for each microsecond of conversion, and the convert bench is the longest pole. Every bench runs at reltol 1e-3 with trapezoidal integration and the KLU solver. Against reltol 1e-4 with Gear integration, this moved the first residue by at most 0.01 mV on the first three residue inputs.
