# SOLACE

SOLACE is a 10-bit, 500 kS/s cyclic ADC hard macro for SKY130, made for a sensor hub that powers the converter down between bursts. A single fully differential gain-of-2 stage resolves 1.5 bits per cycle and uses correlated level shifting (CLS): three equal capacitor banks per side rotate roles, so the CLS capacitor of one cycle holds the residue for the next and no separate sample-and-hold is needed. One conversion is a sample cycle and 11 residue cycles of two 12 MHz clocks each. Full scale is 1.6 Vpp differential around vdda/2, with a 0.8 V reference.

```
 vinp/vinn --> switches --> caparray (CA, CB, CF per side) <--> ota + cmfb --> res --> comp_hi, comp_lo
                  ^                                                                     |
 vrefp/vrefn -----+             bias (pd) --> ota, cmfb, vcm                            v
 clk, start, pd --> solace_ctrl (SystemVerilog) <-------------------------------- d_hi, d_lo
                  +--> phases and per-bank DAC selects --> switches        data[9:0], valid
```

`pd` powers the converter down at once, also with the clock stopped, and aborts a conversion in progress. The control leaves power-down and reset on the second rising clock edge after `pd` falls and `rst_n` rises, and a `start` before then is not seen.

Every analog block is hand-written SPICE on the PDK's devices under `cells/`, and the control is synthesisable SystemVerilog in `rtl/solace_ctrl.sv`. In simulation the control runs in ngspice's d_cosim (Icarus) and drives the transistor switch network through bridges with 0.2 ns edges.

## Results

The figures below come from the clean-clone `.ci/run` of commit 7accd1c on 2026-12-21 (empty HOME), except the crossings (`doc/crossings.md`). The Netlist column says whether a figure comes from the drawn and extracted stage (capacitance only), from the drawn switch network alone, or from the schematics of the blocks. The worst value over the four corners (tt, ss_cold, ss_hot, ff_hot) is given, or the only corner where the row applies. Both configurations ended SIGNOFF OPEN: every item that failed is listed in `signoff/pending`.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| First-cycle residue error, offset removed | at most 0.78 mV | 0.832 mV | ss_cold (0.32 mV ss_hot, 0.13 mV ff_hot, 0.09 mV tt) | extracted | open |
| First-cycle residue error, 30 mismatch samples | at most 0.78 mV | 0.424 mV | tt sample 13 | extracted | met |
| Held copy, offset removed (own row) | at most 2.3 mV | 6.77 mV | ss_cold (3.16 mV ss_hot, 2.14 mV tt, 1.61 mV ff_hot) | extracted | open |
| Held copy, 30 mismatch samples (own row) | at most 2.3 mV | 2.74 mV | tt sample 8 (12 of 30 over) | extracted | open |
| vcm excursion during conversion (own row) | at most 5 mV | 4.09 mV | ss_cold (3.52 mV ff_hot, 2.81 mV tt, 2.70 mV ss_hot) | extracted | met |
| Eight DC codes against the endpoint line, typical | at most 1 LSB | 0.87 LSB | tt | extracted | met |
| Eight DC codes against the endpoint line, every corner | at most 2 LSB | 1 LSB | ss_cold (0.87 LSB tt and ff_hot, 0 LSB ss_hot) | extracted | met |
| Offset, untrimmed | reported | -0.5 LSB | tt and ff_hot (0 LSB at ss_cold and ss_hot) | extracted | reported |
| Gain error, untrimmed | reported | 0.10 % | tt and ff_hot (0 % at ss_cold and ss_hot) | extracted | reported |
| OTA phase margin | at least 60 deg | 76.6 deg | ff_hot | schematic blocks, drawn switch network, drawn stage's wire loads | met |
| CMFB phase margin | at least 45 deg | 79.9 deg | ss_cold | schematic blocks, drawn switch network, drawn stage's wire loads | met |
| Bias start-up into its windows | at most 1000 ns | 900 ns | ss_cold | schematic | met |
| Code 1 us after power-down release | at most 2 LSB | 0 LSB | every corner | extracted | met |
| Active analog current | at most 1.5 mA | 0.339 mA | tt | extracted | met |
| Analog power-down current | at most 5 uA | 4.48 uA | ff_hot | extracted | met |
| SNDR near Nyquist, DNL, model agreement | see `signoff/pending` | | | | open: model not built |
| Comparator trip error (own row) | at most 10 mV | 3.00 mV | every corner | schematic | met |
| Comparator trip spread, 3 sigma of 30 samples, worst of four directions (own rows) | at most 40 mV | 26.4 mV (mean plus three sigma) | tt | schematic | met |
| Comparator kickback (own row) | at most 15 mV | 5.80 mV | ff_hot | schematic | met |
| Switch non-overlap, both halves of every pair (own row) | at least 2 ns | 2.90 ns | ff_hot | drawn switch network | met |
| Comparator reset after res is driven (own row) | at least 0 ns | 7.65 ns | ff_hot | drawn switch network | met |
| Length of each comparator reset (own row) | at least 2 ns | 12.0 ns | ss_cold | drawn switch network | met |
| Drawn stage's own first residue (stage configuration) | at most 0.78 mV | 0.845 mV | ss_cold (0.31 mV ss_hot, 0.13 mV ff_hot, 0.09 mV tt) | extracted | open |

At typical the eight codes on the extracted stage are 12, 141, 383, 472, 565, 639, 813 and 1011 against the ideal 13, 141, 383, 472, 565, 639, 813 and 1011, and the decision sums over 8 are 12.375, 140.625, 382.625, 471.625, 564.75, 638.75, 812.875 and 1011 (fine INL 0.17 LSB). At ss_cold the codes are 13, 141, 383, 472, 565, 638, 813 and 1011 (INL 1 LSB), at ss_hot the ideal codes, and at ff_hot they are within 0.87 LSB of the endpoint line. In the clean-clone run before this one (commit 0a2eb63) the codes at ss_cold were off by up to 44 LSB, because the drawn switch network connected the DAC banks 30 to 38 ns into the estimate's 83 ns clock, close to the comparator strobe in its middle; the design notes (Switch network) give the cause and the fix. The wake row reads 0 LSB at every corner; at ss_cold its three conversions all give 960. The active current is 0.339 mA at typical and the reference currents 0.73 and 0.72 uA.

The first residue misses by 0.05 mV at ss_cold on the drawn stage, and the held copy misses at the slow corners and in 12 of the 30 mismatch samples, where mismatch adds to its 2.14 mV at typical. Starting the level shift 10 ns earlier moved the first residue at ss_cold by only 0.08 mV and made the held copy worse, and the held copy's largest error is at the same input at every corner; the design notes (Switch network) give the runs, and `signoff/pending` the rows that stay open.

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

These are the elapsed times of the runs in the clean-clone CI run of the Results (commit 7accd1c), in which up to ten runs shared the eight cores (the stage's configuration runs two at a time beside the converter's eight). Nothing else ran on the machine. Every run is single-threaded, so its elapsed time bounds its CPU time, and one run alone is faster. Every bench runs single-threaded at reltol 1e-3 with the KLU solver. The residue, convert, wake and powerdown benches use Gear integration at trtol 7 (`set xtrtol=7` where d_cosim is present), which the convergence study in the design notes compares with tighter settings at every corner; the others use trapezoidal integration. The times are the spans between each run's deck and its log. They are a benchmark and are not checked in CI.

| Bench | Netlist | Runs | One run at tt | All runs |
|---|---|---|---|---|
| residue | extracted stage, seven inputs | 4 corners and 30 samples | 14.8 min | 390 min |
| convert | extracted stage | 4 | 40.6 min | 157 min |
| wake | extracted stage | 4 | 17.3 min | 70 min |
| stage (stage configuration) | extracted stage | 4 | 10.2 min | 42 min |
| loop | schematic blocks, drawn switch network | 4 | 2.5 min | 10 min |
| switches | drawn switch network | 4 | 1.7 min | 7 min |
| comparator | schematic | 4 corners and 30 samples | 0.2 min | 5 min |
| startup | schematic | 4 | 0.7 min | 3 min |
| powerdown | extracted stage | ff_hot only | 3.0 min at ff_hot | 3 min |
| faults | startup fault at 4 corners, layout fault (LVS) | 2 | | 1.4 min |

The whole run took 91 minutes on eight cores (`time .ci/run`, 646 CPU-minutes of user time), against 30 minutes as the aim and 120 minutes as CI's limit, and about 688 minutes of single-threaded run time, against a budget of 150 CPU-minutes. The run before this one (commit 0a2eb63) took 82 minutes and 578 CPU-minutes; the difference was not traced. On a machine with two cores the same 646 CPU-minutes would take over five hours. The run is over every limit but CI's, and `signoff/pending` keeps the cost as an open item. The residue bench's 30 mismatch samples on the extracted stage are the largest share; counted alone, they need about 190 CPU-minutes (design notes, trials of faster settings and the budget).
