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

RESULTS_TABLE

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

BENCH_TABLE
