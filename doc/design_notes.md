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

**CLS inner plate meeting the OTA output before the direct switch was off.** The larger dummies load the direct switch's slow gate drivers, and in the first full sign-off run the CLS bank's inner plate met the OTA output 1.9 ns after the direct switch was fully off at typical and 0.9 ns before it at ff_hot. The two turn-on taps of the level-shift path were lengthened (L = 6 um), and the switches testbench in the clean-clone run of the README gives 2.07 ns at ff_hot and more elsewhere.

**Comparator reset with no margin.** The reset interlock let the comparator clock fall as the direct or input switch gate crossed mid-rail, so in the first full sign-off run the reset came 0.03 to 0.13 ns before the gate reached mid-rail at every corner. Res now counts as driven only after the gate has been past mid-rail for one delay cell, and in the clean-clone run of the README the reset comes at least 3.59 ns (typical) after it.

**Power-down current of 17.9 uA at ff_hot.** A leakage run of the blocks alone at ff, 1.89 V, 125 C in power-down gave 14.5 uA for the switch network, 0.4 uA for the OTA, CMFB and bias together and 2 nA for a comparator. The PMOS devices of the switch network's logic, delay cells and drivers were at the minimum length of 0.15 um, which leaks strongly at the hot fast corner, as the comparator's PMOS did. They are now at L = 0.25 um, the same leakage run gives 16 nA for the switch network, and the power-down testbench gives 2.53 uA at ff_hot (``signoff sim`` of the powerdown bench).

## Testbenches

**Loop bench operating point.** 1 Tohm resistors that gave the floating summing nodes and cmc their DC level were of the same order as the simulator's shunt conductance, which divided the servo voltage and left the OTA outputs at 0.14 V. The resistors are 1 Gohm, still open at every frequency that is plotted.

**Startup testbench operating point with KLU.** The unused load nodes of the wire-load subcircuit were left floating with only capacitors on them. The sparse solver tolerated this, but KLU reported a singular matrix and the operating point failed at every corner. Those nodes are now tied to ground.

**Loop testbench with no crossover.** At ss_hot the common-mode loop of the level-shift network has no unity-gain crossover, the measurement found nothing and the whole run was voided, gains included. The post script now names such networks, prints no margin for that corner (so both rows show as not measured) and still prints the gains.

**Open-loop gain read 15 dB low.** The DC feedback path of the gain test was a 1 Mohm resistor into 1 F, which loaded the OTA output with 1 Mohm at 1 Hz. It is now a 1 GH inductor.
