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

The figures below come from the clean-clone `.ci/run` of commit 0a2eb63 on 2026-12-21 (empty HOME), except the crossings (`doc/crossings.md`). The Netlist column says whether a figure comes from the drawn and extracted stage (capacitance only), from the drawn switch network alone, or from the schematics of the blocks. The worst value over the four corners (tt, ss_cold, ss_hot, ff_hot) is given, or the only corner where the row applies. Both configurations ended SIGNOFF OPEN: every item that failed is listed in `signoff/pending`.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| First-cycle residue error, offset removed | at most 0.78 mV | 0.814 mV | ss_cold (0.32 mV ss_hot, 0.13 mV ff_hot, 0.10 mV tt) | extracted | open |
| First-cycle residue error, 30 mismatch samples | at most 0.78 mV | 0.391 mV | tt sample 5 | extracted | met |
| Held copy, offset removed (own row) | at most 2.3 mV | 6.99 mV | ss_cold (4.11 mV ss_hot, 1.95 mV tt, 1.69 mV ff_hot) | extracted | open |
| Held copy, 30 mismatch samples (own row) | at most 2.3 mV | 2.85 mV | tt sample 4 (8 of 30 over) | extracted | open |
| vcm excursion during conversion (own row) | at most 5 mV | 5.40 mV | ss_cold (3.82 mV tt, 3.54 mV ff_hot, 2.39 mV ss_hot) | extracted | open |
| Eight DC codes against the endpoint line, typical | at most 1 LSB | 0.87 LSB | tt | extracted | met |
| Eight DC codes against the endpoint line, every corner | at most 2 LSB | 44.3 LSB | ss_cold (13 LSB ss_hot, 0.87 LSB tt and ff_hot) | extracted | open |
| Offset, untrimmed | reported | -0.5 LSB | tt and ff_hot (0 LSB at ss_cold and ss_hot) | extracted | reported |
| Gain error, untrimmed | reported | 0.20 % | ss_cold (0.10 % tt and ff_hot, 0 % ss_hot) | extracted | reported |
| OTA phase margin | at least 60 deg | 76.6 deg | ff_hot | schematic blocks, drawn switch network, drawn stage's wire loads | met |
| CMFB phase margin | at least 45 deg | 79.9 deg | ss_cold | schematic blocks, drawn switch network, drawn stage's wire loads | met |
| Bias start-up into its windows | at most 1000 ns | 900 ns | ss_cold | schematic | met |
| Code 1 us after power-down release | at most 2 LSB | 0 LSB | every corner | extracted | met |
| Active analog current | at most 1.5 mA | 0.338 mA | tt | extracted | met |
| Analog power-down current | at most 5 uA | 4.48 uA | ff_hot | extracted | met |
| SNDR near Nyquist, DNL, model agreement | see `signoff/pending` | | | | open: model not built |
| Comparator trip error (own row) | at most 10 mV | 3.00 mV | every corner | schematic | met |
| Comparator trip spread, 3 sigma of 30 samples, worst of four directions (own rows) | at most 40 mV | 26.4 mV (mean plus three sigma) | tt | schematic | met |
| Comparator kickback (own row) | at most 15 mV | 5.80 mV | ff_hot | schematic | met |
| Switch non-overlap, both halves of every pair (own row) | at least 2 ns | 3.45 ns | ff_hot | drawn switch network | met |
| Comparator reset after res is driven (own row) | at least 0 ns | 7.55 ns | ff_hot | drawn switch network | met |
| Length of each comparator reset (own row) | at least 2 ns | 10.5 ns | ss_cold | drawn switch network | met |
| Drawn stage's own first residue (stage configuration) | at most 0.78 mV | 0.828 mV | ss_cold | extracted | open |

At typical the eight codes on the extracted stage are 12, 141, 383, 472, 565, 639, 813 and 1011 against the ideal 13, 141, 383, 472, 565, 639, 813 and 1011, and the decision sums over 8 are 12.375, 140.625, 382.625, 471.625, 564.75, 638.75, 812.875 and 1011 (fine INL 0.17 LSB). At ff_hot the codes are within 0.87 LSB of the endpoint line as well. At ss_hot the code for -371 LSB is 128 (13 LSB off) and at ss_cold the codes for -371 and 301 LSB are 96 and 832 (44 and 19 LSB off), while the other codes are within a few LSB. There the bank switches of the drawn stage connect the DAC bank 30 to 37 ns into the estimate's clock, and the residue at the comparator strobe in the middle of the estimate is outside the decisions' redundancy in some cycles (design notes, Switch network). The wake row reads 0 LSB at every corner; at ss_cold its three conversions all give 976. The active current is 0.338 mA at typical and the reference currents 0.74 and 0.75 uA.

The first residue and the held copy miss at the slow corners on the drawn stage, and the held copy also in the mismatch samples. The level shift there still starts 31 to 36 ns into its 83 ns clock and the estimate's bank switches 30 to 37 ns into its own (switches bench), so the residue is still settling when it is read. In the earlier runs the comparators were never reset at the slow corners, and the level shift started 58 ns into its clock; the design notes (Switch network) give the cause and fix of both, and `signoff/pending` the rows that stay open.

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

`make layout` draws the CLS stage with Magic and writes its GDS under `build/layout/`. `make plot` redraws the picture below (it needs ImageMagick), and `make crossings` runs each block's shortest testbench at the crossings of the specification's ranges, outside CI (`doc/crossings.md`).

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

These are the elapsed times of the runs in the clean-clone CI run of the Results (commit 0a2eb63), in which up to eight runs shared the eight cores. Every run is single-threaded, so its elapsed time bounds its CPU time, and one run alone is faster. Every bench runs single-threaded at reltol 1e-3 with the KLU solver. The residue, convert, wake and powerdown benches use Gear integration at trtol 7 (`set xtrtol=7` where d_cosim is present), which the convergence study in the design notes compares with tighter settings at every corner; the others use trapezoidal integration. The times of the benches that print no `rusage` (loop, comparator, switches, startup) are the spans between each run's command and its log. The times are a benchmark and are not checked in CI.

| Bench | Netlist | Runs | One run at tt | All runs |
|---|---|---|---|---|
| residue | extracted stage, seven inputs | 4 corners and 30 samples | 12.9 min | 351 min |
| convert | extracted stage | 4 | 37.1 min | 143 min |
| wake | extracted stage | 4 | 15.2 min | 59 min |
| stage (stage configuration) | extracted stage | 4 | 9.3 min | 36 min |
| loop | schematic blocks, drawn switch network | 4 | about 2 min | 9 min |
| switches | drawn switch network | 4 | about 1.6 min | 6 min |
| comparator | schematic | 4 corners and 30 samples | about 0.1 min | 4 min |
| startup | schematic | 4 | about 0.5 min | 2 min |
| powerdown | extracted stage | ff_hot only | 2.7 min at ff_hot | 3 min |
| faults | startup fault at 4 corners, layout fault (LVS) | 2 | | 1.2 min |

The whole run took 82 minutes on eight cores (`time .ci/run`, 578 CPU-minutes of user time), against 30 minutes as the aim and 120 minutes as CI's limit, and about 614 minutes of single-threaded run time, against a budget of 150 CPU-minutes. On a machine with two cores the same 578 CPU-minutes would take nearly five hours. The run is over every limit but CI's, and `signoff/pending` keeps the cost as an open item. The residue bench's 30 mismatch samples on the extracted stage are the largest share.
