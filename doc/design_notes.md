# Design notes

Each entry is a failure met while the first converter was built, with its cause and the fix that the design now carries. Figures are from the block runs at typical (tt, 1.8 V, 27 C) unless a corner is named.

## Control logic

**Over-range input coded as 0.** An input above full scale gave twelve decisions of +1, and the sum D = 4095 plus the rounding constant 4 overflowed the 13-bit signed accumulator, so the code wrapped to 0 instead of saturating at 1023. The rounding is now done in 14 bits. Found by a behavioural Icarus sweep of the control over 81 inputs from -520 to +520 LSB.

## OTA, CMFB and bias

**Low gain from the folding sources.** The folding node sat at 1.59 V, leaving the PMOS sources at 0.21 V and the gain at 61 to 67 dB. The PMOS cascode bias was lowered to 0.345 V (its diode made longer), both cascodes went to L = 1 and the output branch current was cut from 98 to 60 uA.

**Slow wake-up of the PMOS bias lines.** The start-up circuit released when vbn reached 0.59 V, and vbp then slewed on a few uA into about 2 pF of OTA gate load, so vbpc took 640 ns. The start-up now pulls vbp and vbpc low until vbn is up.

**vbn disturbed by the CMFB.** vbcm was taken from vbn through a resistor, and the refresh-capacitor kicks moved vbn by about 1 % while the CMFB converged. vbcm now has its own replica branch and MOS decoupling.

**vcm dragged down at wake-up.** While the output common mode was still wrong, refresh-capacitor charge pulled vcm and slowed both. The divider was made a 50 kohm Thevenin source with 1.4 pF of decoupling.

**Gain lost at ±0.4 V at ss_hot.** Under the constant-gm bias the saturation voltages grow to about 0.17 V per NMOS and 0.2 V per PMOS at 125 C, and the ±0.4 V swing around 0.855 V leaves no headroom. The OTA gives 42.5 dB at ±0.4 V there. This is open and listed as pending.

## Comparator

**Hysteresis of 26 mV.** The NAND latch loaded the two StrongARM outputs differently depending on its state. Two inverter stages now sit between the StrongARM and the latch, and the hysteresis is at most 0.75 mV.

**Leakage of 760 nA per comparator at ff, 125 C.** Minimum-length PMOS devices leaked about 190 nA per um when off. Every PMOS is now at least 0.25 um long, and the leakage is 1.6 nA.

**Latch stuck halfway after the operating point.** Without a strobe the NAND latch can sit at its metastable point, with q and qb near 0.83 V, drawing 35 uA. Real silicon resolves it within nanoseconds, but a transient started from such an operating point does not. The power-down testbench therefore runs one conversion before it asserts pd.

## Switch network and capacitor array

**Decode inverted.** The delay cell had three inversions, so its true output was the complement. The output taps were swapped.

**Delay asymmetry of 3.7 ns against 9.7 ns.** The PMOS of the long-channel delay inverter was too weak. Its length was set near one fifth of the NMOS length.

**Charge on res still moving 25 ns after the direct switch opened.** The PMOS gate ramp was three times slower than the NMOS ramp because it drives more load. The PMOS current limiter was shortened.

**Half-size dummies overcompensated.** With a slow edge most of the channel charge returns to the OTA output, so half-size dummies left -5.8 fC/V on res. The dummies are now 1.75 um (NMOS) and 4 um (PMOS), and the linear part is 0.11 fC/V. A nonlinear part of up to 0.34 fC per side near vcm ± 0.2 V remains.

**Held copy off by 1 % in the stage.** In the residue testbench the first residue was within 0.01 mV of ideal, but the second cycle was off by 7.9 mV at r1 = -0.78 V, a radix error near 1 %. The OTA output ended each level shift 7.7 mV from common mode, so the CLS bank held res minus that. The charge came from the direct switch opening: its PMOS channel charge differs by tens of fC between the side at vcm - 0.39 V and the side at vcm + 0.39 V, and with the OTA driving oa (rather than the resistive source of the switch-alone test) much more of it lands on res. Holding the CMFB phases still removed only 1.3 mV of the 7.7 mV, and a fast direct edge made no difference. Scaling the res-side dummies swept the error linearly (7.7, 3.3, -1.1 and -5.7 mV at 1, 1.5, 2 and 2.5 times), and they are now 1.85 times their first size.

**Turn-on only 2 ns after the slow direct edge.** The three delay stages were equal. The last two were lengthened.

**CLS inner plate meeting the OTA output before the direct switch was off.** The larger dummies load the direct switch's slow gate drivers, and in the first full sign-off run the CLS bank's inner plate met the OTA output 1.9 ns after the direct switch was fully off at typical and 0.9 ns before it at ff_hot. The two turn-on taps of the level-shift path were lengthened (L = 6 um), and the switches testbench now gives at least 2.03 ns (ff_hot) to 3.4 ns (ss corners).

**Comparator reset with no margin.** The reset interlock let the comparator clock fall as the direct or input switch gate crossed mid-rail, so in the first full sign-off run the reset came 0.03 to 0.13 ns before the gate reached mid-rail at every corner. Res now counts as driven only after the gate has been past mid-rail for one delay cell, and the reset comes 2.7 ns (typical) to 4.6 ns (ss_hot) after it.

**Power-down current of 17.9 uA at ff_hot.** A leakage run of the blocks alone at ff, 1.89 V, 125 C in power-down gave 14.5 uA for the switch network, 0.4 uA for the OTA, CMFB and bias together and 2 nA for a comparator. The switch network's logic, delay cells and drivers use minimum-length devices, which leak strongly at the hot fast corner, as the comparator's PMOS did. This is open and listed as pending.

**Comparator clock glitch at the end of the sample.** With the reset gated by "input or direct switch on", the comparator clock fell at the sample-to-estimate edge while the input switch was still on, rose again when it opened, and fell once more when the direct switch closed. The spurious strobe came while res floated and near the instant that the sample is taken. Each term is now enabled by its own prompt phase (input switch with samp, direct switch with the estimate), and the reset request is delayed past the phase inputs, so the reset at clock 2 waits for the direct switch.

**CMFB refresh in the middle of the estimate.** With ph_r and ph_a following the clock, the refresh capacitors, charged to vcm - vbcm, were connected to outputs up to 0.4 V from vcm halfway through the estimate, which compressed the differential output by 4.5 % and left 40 ns to settle again. Refresh now happens only in the first half of a sample or level-shift clock, when the outputs sit near vcm, and the clock used for it is delayed past the phase inputs to avoid a refresh pulse at the start of an estimate.

**Simulation time of the whole converter.** The first switch network delayed the four select inputs through twelve delay cells, and the converter ran at 150 s of CPU per microsecond. The selects change only while their bank is the CLS bank, with its DAC switches held open by the delayed bank signals, so they need no delay. Removing those cells and raising the step ceiling to 5 ns cut the idle converter to about 25 s per microsecond, but a converting one still took about 170 s per microsecond at reltol 1e-4 with Gear integration, so the convert bench ran into its 30-minute limit. Every bench now runs at reltol 1e-3 with trapezoidal integration and the KLU solver. On the first three residue points this moved the first residue by at most 0.01 mV and the second-cycle residue by at most 0.21 mV against reltol 1e-4 with Gear, and cut the run time 4.7 times.

**Bank ratio over its budget.** The kit's MIM matching of 0.47 % um gives 0.042 % per 250 fF unit, 0.021 % per bank of four and 0.030 % for the ratio of two banks, so 3 sigma is 8.9e-4 against the 6e-4 line of the radix budget. Meeting it needs about 2.2 times the area per bank. The banks stay at 1 pF for now, and the residue mismatch run shows what this costs.

## Testbenches

**Loop bench operating point.** 1 Tohm resistors that gave the floating summing nodes and cmc their DC level were of the same order as the simulator's shunt conductance, which divided the servo voltage and left the OTA outputs at 0.14 V. The resistors are 1 Gohm, still open at every frequency that is plotted.

**Startup testbench operating point with KLU.** The unused load nodes of the wire-load subcircuit were left floating with only capacitors on them. The sparse solver tolerated this, but KLU reported a singular matrix and the operating point failed at every corner. Those nodes are now tied to ground.

**Loop testbench with no crossover.** At ss_hot the common-mode loop of the level-shift network has no unity-gain crossover, the measurement found nothing and the whole run was voided, gains included. The post script now names such networks, prints no margin for that corner (so both rows show as not measured) and still prints the gains.

**Open-loop gain read 15 dB low.** The DC feedback path of the gain test was a 1 Mohm resistor into 1 F, which loaded the OTA output with 1 Mohm at 1 Hz. It is now a 1 GH inductor.
