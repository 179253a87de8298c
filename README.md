# SOLACE

SOLACE is a 10-bit, 500 kS/s cyclic ADC hard macro for SKY130, made for a sensor hub that powers the converter down between bursts. A single fully differential gain-of-2 stage resolves 1.5 bits per cycle and uses correlated level shifting (CLS): three equal capacitor banks per side rotate roles, so the CLS capacitor of one cycle holds the residue for the next and no separate sample-and-hold is needed. One conversion is a sample cycle and 11 residue cycles of two 12 MHz clocks each. Full scale is 1.6 Vpp differential around vdda/2, with a 0.8 V reference. The reference pins sit at vdda/2 + 0.4 V (vrefp) and vdda/2 − 0.4 V (vrefn), and the comparator threshold pins at vdda/2 + 0.1 V (vthp) and vdda/2 − 0.1 V (vthn), which is ±Vref/4 differential. The reference must be centred on vdda/2, because the DAC switches the outer plates between vrefp, vrefn and vcm, and a reference whose common mode is away from vcm disturbs the stage's common mode in every cycle.

```
 vinp/vinn --> switches --> caparray (CA, CB, CF per side) <--> ota + cmfb --> res --> comp_hi, comp_lo <-- vthp/vthn
                  ^                                                                     |
 vrefp/vrefn -----+             bias (pd) --> ota, cmfb, vcm                            v
 clk, start, pd --> solace_ctrl (SystemVerilog) <-------------------------------- d_hi, d_lo
                  +--> phases and per-bank DAC selects --> switches        data[9:0], valid
```

`pd` powers the converter down at once, also with the clock stopped, and aborts a conversion in progress. The control leaves power-down and reset on the second rising clock edge after `pd` falls and `rst_n` rises, and a `start` before then is not seen.

Every analog block is hand-written SPICE on the PDK's devices under `cells/`, and the control is synthesisable SystemVerilog in `rtl/solace_ctrl.sv`. In simulation the control runs in ngspice's d_cosim (Icarus) and drives the transistor switch network through bridges with 0.2 ns edges.

## Results

The figures below come from the clean-clone `.ci/run` of commit 92a501a on 2026-12-22 (empty HOME), whose circuits, benches and control are those described here, except the crossings (`doc/crossings.md`). The Netlist column says whether a figure comes from the drawn and extracted stage (capacitance only), from the drawn switch network alone, or from the schematics of the blocks. The worst value over the four corners (tt, ss_cold, ss_hot, ff_hot) is given, or the only corner where the row applies. The stage's configuration ended SIGNOFF PASS and the converter's SIGNOFF OPEN, with only the rows of the model, the logic bench, the reset test and the control's flow failing, all of them listed in `signoff/pending`.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| First-cycle residue error, offset removed | at most 0.78 mV | 0.325 mV | ss_hot (0.127 mV ss_cold, 0.118 mV ff_hot, 0.073 mV tt) | extracted | met |
| First-cycle residue error, 30 mismatch samples | at most 0.78 mV | 0.352 mV | tt sample 23 | extracted | met |
| Held copy, offset removed (own row) | at most 2.3 mV | 1.59 mV | ss_hot (0.88 mV ss_cold, 0.79 mV tt, 0.72 mV ff_hot) | extracted | met |
| Held copy, 30 mismatch samples (own row) | at most 2.3 mV | 1.92 mV | tt sample 27 (none of the 30 over) | extracted | met |
| vcm excursion during conversion (own row) | at most 5 mV | 3.92 mV | ff_hot (3.46 mV ss_cold, 2.45 mV ss_hot, 2.08 mV tt) | extracted | met |
| Eight DC codes against the endpoint line, typical | at most 1 LSB | 0 LSB | tt | extracted | met |
| Eight DC codes against the endpoint line, every corner | at most 2 LSB | 0 LSB | every corner | extracted | met |
| Offset, untrimmed | reported | 0 LSB | every corner | extracted | reported |
| Gain error, untrimmed | reported | 0 % | every corner | extracted | reported |
| OTA phase margin | at least 60 deg | 76.4 deg | ff_hot (76.7 deg tt and ss_cold, 79.3 deg ss_hot) | schematic blocks, drawn switch network, drawn stage's wire loads | met |
| CMFB phase margin | at least 45 deg | 87.7 deg | ff_hot (88.1 deg tt, 89.0 deg ss_hot, 89.8 deg ss_cold) | schematic blocks, drawn switch network, drawn stage's wire loads | met |
| Bias start-up into its windows | at most 1000 ns | 907 ns | ss_cold (840 ns tt, 764 ns ff_hot, 705 ns ss_hot) | schematic | met |
| Code 1 us after power-down release | at most 2 LSB | 0 LSB | every corner | extracted | met |
| Active analog current | at most 1.5 mA | 0.343 mA | tt | extracted | met |
| Analog power-down current | at most 5 uA | 0.337 uA | ff_hot, clock running (0.270 uA with the clock stopped) | extracted | met |
| SNDR near Nyquist, DNL, model agreement | see `signoff/pending` | | | | open: model not built |
| Comparator trip error (own row) | at most 10 mV | 3.00 mV | every corner | schematic | met |
| Comparator trip spread, 3 sigma of 30 samples, worst of four directions (own rows) | at most 40 mV | 26.4 mV (mean plus three sigma) | tt | schematic | met |
| Comparator kickback (own row) | at most 15 mV | 5.80 mV | ff_hot | schematic | met |
| Switch non-overlap, both halves of every pair (own row) | at least 2 ns | 3.00 ns | ff_hot | drawn switch network | met |
| Comparator reset after res is driven (own row) | at least 0 ns | 7.62 ns | ff_hot | drawn switch network | met |
| Length of each comparator reset (own row) | at least 2 ns | 12.0 ns | ss_cold | drawn switch network | met |
| Drawn stage's own first residue (stage configuration) | at most 0.78 mV | 0.325 mV | ss_hot (0.120 mV ff_hot, 0.115 mV ss_cold, 0.075 mV tt) | extracted | met |

At every corner the eight codes on the extracted stage are the ideal 13, 141, 383, 472, 565, 639, 813 and 1011. At typical the decision sums over 8 are 12.5, 140.625, 382.75, 471.75, 564.75, 638.75, 812.875 and 1010.875, and the fine INL is 0.11 LSB at tt, 0.20 LSB at ss_cold, 0.29 LSB at ss_hot and 0.13 LSB at ff_hot. The fine offset lies between -0.19 and -0.37 LSB and the fine gain error between -0.063 and +0.038 % over the corners. The wake row's three conversions give 960 at every corner. The active current is 0.343 mA at typical (0.269 to 0.463 mA over the corners), and the reference currents are 0.81 uA (vrefp) and 0.79 uA (vrefn) at typical.

No binding row of the transistor converter is missed at the four sign-off corners or in the mismatch samples. The held copy misses its 2.3 mV at three crossings of the specification's ranges outside CI (`doc/crossings.md`), and the sign-off's cost is over its budget (Bench run time below). Both stay open in `signoff/pending`, together with the model, the logic bench, the reset test and the control's flow, which are not built yet.

The fine figures come from the twelve-decision sum over 8 before rounding, so they resolve 1/8 LSB, and the codes resolve one LSB. The whole converter runs in one ngspice deck (`bench/convert.sp`): every analog block as transistors with the stage extracted, the control in d_cosim, and board-side sources with their impedances.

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

CI runs `.ci/run`, which builds everything from source with `make` and then runs `make test`. The two configurations run side by side, and each prints its log when it ends.

`make layout` draws the CLS stage with Magic and writes its GDS under `build/layout/`. `make plot` redraws the picture below (it needs ImageMagick), `make crossings` runs each block's shortest testbench at the crossings of the specification's ranges, outside CI (`doc/crossings.md`), and `make conductance` sweeps every switch that meets a node near mid-rail over its range at the four corners and prints its worst on-conductance (design notes, CMFB refresh).

## Layout

The CLS stage (OTA, CMFB, switch network and capacitor array) is drawn in Magic from the PDK's device generators by `layout/cls_stage.tcl`, and every bench that places the stage simulates its capacitance-only extraction. The picture is generated by `layout/plot.tcl` (`make plot`). The layout guide, `layout/README.md`, gives the placement, the wiring rules and the extracted couplings.

![CLS stage layout](layout/cls_stage.png)


## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one analog block a file, the stage and core netlists, and the wire loads of the blocks outside the drawn stage |
| `layout/` | the Magic Tcl scripts that draw the CLS stage, its layout guide and its picture |
| `rtl/` | the control logic |
| `bench/` | testbench decks, their Tcl post scripts and the d_cosim wrapper |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the control test in Icarus, and their cases |
| `doc/` | the design-review table, the design notes and the crossing runs |

## Bench run time

These are the elapsed times of the runs in the clean-clone CI run of the Results (commit 92a501a), in which up to ten runs shared the eight cores (the stage's configuration runs two at a time beside the converter's eight). Nothing else ran on the machine. Every run is single-threaded, so its elapsed time bounds its CPU time, and one run alone is faster. Every bench runs single-threaded at reltol 1e-3 with the KLU solver. The residue, convert, wake and powerdown benches use Gear integration at trtol 7 (`set xtrtol=7` where d_cosim is present), which the convergence study in the design notes compares with tighter settings at every corner; the others use trapezoidal integration. The times are the spans between each run's deck and its log. They are a benchmark and are not checked in CI.

| Bench | Netlist | Runs | One run at tt | All runs |
|---|---|---|---|---|
| residue | extracted stage, seven inputs | 4 corners and 30 samples | 15.1 min | 427 min |
| convert | extracted stage | 4 | 43.1 min | 171 min |
| wake | extracted stage | 4 | 22.5 min | 87 min |
| stage (stage configuration) | extracted stage | 4 | 10.7 min | 42 min |
| loop | schematic blocks, drawn switch network | 4 | 2.9 min | 12 min |
| switches | drawn switch network | 4 | 1.9 min | 7 min |
| comparator | schematic | 4 corners and 30 samples | 0.1 min | 5 min |
| startup | schematic | 4 | 0.9 min | 4 min |
| powerdown | extracted stage | ff_hot only | 2.3 min at ff_hot | 2 min |
| faults | startup fault at 4 corners, layout fault (LVS) | 2 | | 1.1 min |

The whole run took 95 minutes on eight cores (`time .ci/run`, 714 CPU-minutes of user time), against 30 minutes as the aim and 120 minutes as CI's limit, and about 757 minutes of single-threaded run time, against a budget of 150 CPU-minutes. On a machine with two cores the same 714 CPU-minutes would take about six hours. The run is over every limit but CI's, and `signoff/pending` keeps the cost as an open item. The residue bench's 30 mismatch samples on the extracted stage are the largest share; counted alone, they need about 190 CPU-minutes (design notes, trials of faster settings and the budget).
