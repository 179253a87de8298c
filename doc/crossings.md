# Crossings

`make crossings` runs each block's shortest testbench once at the crossings that the specification's ranges allow, outside CI, with the configuration `bench/crossings.toml`, which adds these corners to the converter's own:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| x_ss_cold | ss | 1.71 V | -40 C | typical |
| x_ff_hot_low | ff | 1.71 V | 125 C | low |
| x_ff_cold_high | ff | 1.89 V | -40 C | low |
| x_ff_passives_high | ff | 1.89 V | -40 C | high |
| x_ss_passives_low | ss | 1.71 V | 125 C | low |

The testbenches are comparator, switches, startup and loop, which place the blocks as schematics, and residue, which places the extracted stage.

## Results

These runs predate the changes of the switch network's timing for the drawn stage (design notes, Switch network: the comparator reset, the level shift's start, the estimate's bank taps and the sample chain's DAC tap), after which the switches and loop testbenches simulate the drawn switch network. They were not run again after those changes, so the figures below are those of the earlier network, with the switches testbench on its schematic.

Every row that these testbenches hold is met at every crossing that was run. The comparator figures come from `make crossings` on commit 85cce30. That run started beside the clean-clone sign-off at the lowest priority, and every run other than the comparator's reached its 30-minute time-out, so the switches, startup and loop testbenches were run again with the same configuration once cores were free:

```
signoff sim bench/crossings.toml switches startup loop --corner x_ss_cold,x_ff_hot_low,x_ff_cold_high,x_ff_passives_high,x_ss_passives_low --samples 0 -j 4 --out build/crossings2
```

| Crossing | Trip error (mV) | Kickback (mV) | OTA margin (deg) | CMFB margin (deg) | OTA gain at ±0.4 V (dB) | CM step (ns) | Start-up (ns) | Non-overlap (ns) | Reset margin (ns) |
|---|---|---|---|---|---|---|---|---|---|
| x_ss_cold | 3.00 | 3.87 | 75.4 | 80.8 | 74.7 | 58.9 | 827 | 7.94 | 4.41 |
| x_ff_hot_low | 3.00 | 4.97 | 77.2 | 84.7 | 69.2 | 57.2 | 772 | 5.44 | 4.13 |
| x_ff_cold_high | 3.00 | 5.17 | 73.6 | 83.4 | 75.9 | 54.7 | 726 | 4.58 | 2.41 |
| x_ff_passives_high | 3.00 | 5.17 | 76.5 | 83.2 | 74.2 | 70.7 | 882 | 4.58 | 2.84 |
| x_ss_passives_low | 3.00 | 4.55 | 76.7 | 84.5 | 65.8 | 56.4 | 607 | 8.79 | 6.03 |

The limits are those of the converter's rows: trip error at most 10 mV, kickback at most 15 mV, OTA margin at least 60 degrees, CMFB margin at least 45 degrees, start-up at most 1000 ns, non-overlap at least 2 ns and reset margin at least 0 ns.

At x_ss_passives_low (slow devices at 125 C with resistors and capacitors low) the OTA gives 65.8 dB at ±0.4 V per side, under the 68 dB that the radix budget assumes. No row holds the gain itself, and its effect shows in the held copy, which this crossing did not measure.

## Not run

The residue testbench, which places the extracted stage, was stopped at all five crossings, because each of its runs takes about 15 CPU-minutes and the cores were held by the sign-off. Its rows (first residue, held copy and vcm excursion) are not measured at the crossings. The four corners of the sign-off show the slow corners failing on the drawn stage, so the slow crossings are expected to fail too until that is mended.
