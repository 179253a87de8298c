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

Every figure below comes from one run of the five testbenches at the five crossings on commit 25a55b9, the circuits of the README's results, with the command of `make crossings` and four cores:

```
signoff sim -j 4 bench/crossings.toml comparator switches startup loop residue --corner x_ss_cold,x_ff_hot_low,x_ff_cold_high,x_ff_passives_high,x_ss_passives_low --samples 0
```

The switches and loop testbenches simulate the drawn switch network, and the residue testbench the extracted stage.

| Crossing | Trip error (mV) | Kickback (mV) | OTA margin (deg) | CMFB margin (deg) | OTA gain at ±0.4 V (dB) | CM step (ns) | Start-up (ns) | Non-overlap (ns) | Reset margin (ns) | Reset width (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_cold | 3.00 | 3.87 | 74.0 | 90.1 | 74.7 | 72.4 | 830 | 4.07 | 9.75 | 12.1 |
| x_ff_hot_low | 3.00 | 4.97 | 76.7 | 88.6 | 69.2 | 62.2 | 774 | 3.45 | 8.70 | 22.6 |
| x_ff_cold_high | 3.00 | 5.17 | 73.9 | 87.7 | 75.9 | 59.7 | 724 | 2.87 | 5.60 | 25.7 |
| x_ff_passives_high | 3.00 | 5.17 | 76.6 | 87.4 | 74.2 | 75.7 | 880 | 2.88 | 5.62 | 25.8 |
| x_ss_passives_low | 3.00 | 4.55 | 74.9 | 90.0 | 65.7 | 60.9 | 606 | 4.76 | 11.67 | 14.8 |

| Crossing | First residue (mV) | Held copy (mV) | vcm excursion (mV) | vcm mean offset (mV) | Held copy per volt of input step (mV/V) |
|---|---|---|---|---|---|
| x_ss_cold | 0.074 | 0.50 | 3.39 | -0.94 | 4.55 |
| x_ff_hot_low | 0.110 | 1.67 | 3.06 | 0.79 | 6.51 |
| x_ff_cold_high | 0.104 | **3.47** | 2.22 | -0.65 | 7.54 |
| x_ff_passives_high | 0.078 | **3.46** | 3.13 | -0.78 | 8.56 |
| x_ss_passives_low | 0.066 | **3.21** | 2.04 | 0.73 | 4.36 |

The limits are those of the converter's rows: trip error at most 10 mV, kickback at most 15 mV, OTA margin at least 60 degrees, CMFB margin at least 45 degrees, start-up at most 1000 ns, non-overlap at least 2 ns, reset margin at least 0 ns, reset width at least 2 ns, first residue at most 0.78 mV, held copy at most 2.3 mV and vcm excursion at most 5 mV.

Every row is met at every crossing except the held copy at three of them, which `signoff/pending` lists (`crossing_hold_error`). At x_ff_cold_high and x_ff_passives_high (fast devices, 1.89 V, -40 C) the held copy comes out about 0.45 % large: the error is -3.4 mV at r1 = -0.78 V and +3.3 mV at +0.78 V, and the first residue stays within 0.11 mV. At x_ss_passives_low (slow devices, 1.71 V, 125 C, passives low) it comes out about as much too small, with the OTA at 65.7 dB at ±0.4 V per side, under the 68 dB of the radix budget. These cases were not mended.

An earlier run of this configuration on the tree before the CMFB's bottom-plate PMOS and vbcm were settled (commit 9d7316e, bottom-plate PMOS 4 um with vbcm at 3 uA and 1.1 pF) found the start-up bench failing at x_ff_hot_low (7,054 ns, refresh kicks on vbnc and vbcm outside their 1 % band). That failure led to the stiffer vbcm and vbnc (design notes, CMFB refresh), and the run above holds the row at every crossing.
