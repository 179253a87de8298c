# Design notes

Each entry is a failure met while the first converter was built, with its cause and the fix that the design now carries. Figures are from the block runs at typical (tt, 1.8 V, 27 C) unless a corner is named.

## Control logic

**Over-range input coded as 0.** An input above full scale gave twelve decisions of +1, and the sum D = 4095 plus the rounding constant 4 overflowed the 13-bit signed accumulator, so the code wrapped to 0 instead of saturating at 1023. The rounding is now done in 14 bits. Found by a behavioural Icarus sweep of the control over 81 inputs from -520 to +520 LSB.

**Power-down held by a stopped clock.** `pd` reached the sequencer only through the next-state logic of flops clocked by `clk`, and only `rst_n` cleared them at once. A hub that stops its clock with `pd` therefore froze a conversion. In an Icarus run with `pd` raised and the clock stopped in the low phase of clock 4, both released 5 us later and a start of -0.5 V 1 us after that, the only `valid` carried 704, the aborted code, where 192 was due. `pd` and `rst_n` now clear the sequencer, the phases, the selects, the strobes and `valid` asynchronously, and the clear is released on the second rising clock edge after both are inactive, so that no flop leaves reset near a clock edge. The last code stays on `data`. A `start` inside those two clocks is not seen. `tests/rtl/pd_abort_tb.sv` now runs that case and gives one `valid` with 192, and the wake testbench aborts a conversion the same way on transistors.

## OTA, CMFB and bias

**Low gain from the folding sources.** The folding node sat at 1.59 V, leaving the PMOS sources at 0.21 V and the gain at 61 to 67 dB. The PMOS cascode bias was lowered to 0.345 V (its diode made longer), both cascodes went to L = 1 and the output branch current was cut from 98 to 60 uA.

**Slow wake-up of the PMOS bias lines.** The start-up circuit released when vbn reached 0.59 V, and vbp then slewed on a few uA into about 2 pF of OTA gate load, so vbpc took 640 ns. The start-up now pulls vbp and vbpc low until vbn is up.

**vbn disturbed by the CMFB.** vbcm was taken from vbn through a resistor, and the refresh-capacitor kicks moved vbn by about 1 % while the CMFB converged. vbcm now has its own replica branch and MOS decoupling.

**vcm dragged down at wake-up.** While the output common mode was still wrong, refresh-capacitor charge pulled vcm and slowed both. The divider was made a 50 kohm Thevenin source with 1.4 pF of decoupling.

**Gain lost at ±0.4 V at ss_hot.** Under the constant-gm bias the saturation voltages grow to about 0.17 V per NMOS and 0.2 V per PMOS at 125 C, and the ±0.4 V swing around 0.855 V leaves no headroom. The OTA gives 42.5 dB at ±0.4 V there. This is open and listed as pending.

**Held copy 4.8 mV off at ss_hot.** CLS squares the loop gain for the first residue but not for the copy that the CLS bank holds, and at ss_hot the OTA gave only 46.9 dB at ±0.4 V per side, so the second cycle was off by 4.8 mV at r1 = +0.78 V. Under the constant-gm bias the saturation voltages at 125 C left the cascodes no headroom at that swing. The tail and the folding sources now run at half and a third of their old current density (W = 160 and 320 um), the PMOS cascodes are wide and short (W = 160 um, L = 0.5 um, about 0.1 V saturation voltage), the NMOS cascodes are W = 60 um, the input pair is W = 80 um with input cascodes whose gates sit on vdda, and the cascode gate diodes run at low density. The loop bench gives 71.2 dB at ±0.4 V per side at ss_hot and 74.1 to 76.0 dB at the other corners, and the residue bench on the schematic gives a held copy within 2.19 mV at ss_hot.

**vcm moved by 46 to 57 mV.** vcm came from a 50 kohm divider with 1.4 pF, which settles in 70 ns, and every plate that meets it kicks it. A unity-gain buffer of 36 uA now drives vcm, which carries 45 pF of MOS decoupling at L = 5 um, and a precharge, which runs only while vcm sits well below the divider, lifts the decoupling at wake-up. The largest excursion during conversion is now 2.1 to 3.9 mV over the corners on the drawn stage (residue bench in the clean-clone run of the README). In the 30 mismatch samples it reaches 6.4 mV. The row is held at the corners only, and whether the buffer's offset or a larger kick sets the figure in those samples was not separated.

**Start-up window against the new bias current.** The vcm buffer raised the bias supply current from 40 to 75 uA, so the start-up bench's current window read every run as unsettled. Its design value is now 75 uA. The resistor corners and the temperature move the working current from 26 % below it at ss_cold to 34 % above it at ff_hot, so the window is ±50 %, which still fails the bias with its start-up pulls removed (under 15 %).

**CMFB refresh left 94 mV at ss_cold.** The refresh and amplify switches of the CMFB were standard-Vt 1/0.15 um pairs with their gates on the rails, switching nodes near vcm. At ss_cold (vcm 0.855 V) such a pair conducts 2.2 uS at its worst point near 0.93 V, against 55 uS at tt (`bench/switch_conductance.sp`). A cut residue run at ss_cold on the extraction (inputs -0.79, 0 and 0.79 V, CMFB nodes saved) showed it: in the 31 ns refresh of each level shift after an estimate at r1 = -0.78 V the top plates went from -405 and +402 mV to -44 and +94 mV from vcm, and the mirror image at +0.78 V, so the refresh capacitors returned a differential error with the sign of r1 to the OTA output in the last 30 ns before the residue is read. The first residue at ss_cold had that shape (-0.89 and +0.75 mV at the ends). The eight switches are now low-Vt pairs, NMOS 1/0.15 um and PMOS 4/0.35 um, alike on both sides and drawn mirrored. They conduct at least 161 uS at ss_cold over vcm ± 0.4 V and 221 uS over vbcm ± 0.1 V, and a block run at ss_cold leaves the plates 0.01 mV from vcm after the refresh (105 mV before). The PMOS width was chosen from residue runs on the extraction at 1, 2 and 4 um, where the held copy at ff_hot was 2.68, 2.05 and 1.67 mV. With these switches the startup testbench failed at ff_hot (14,300 ns against 1000 ns), because the bottom-plate PMOS's channel charge kicked vbcm, which carried 1.1 pF, by over 1 % at every refresh, and at the crossing x_ff_hot_low vbnc left its band the same way. A 1 um PMOS on the bottom plates alone cured the start-up but raised the held copy from 0.75 to 1.18 mV at tt and from 0.74 to 1.47 mV at ff_hot, so the 4 um PMOS stayed and vbcm was made stiffer instead: its replica runs at 6 uA instead of 3 uA with twice the decoupling, and vbnc has 1.1 pF of its own. The start-up then takes 705 to 907 ns at the corners and 606 to 880 ns at the crossings. On the repaired residue testbench the first residue at ss_cold went from 0.864 to 0.123 mV and the held copy from 4.87 to 0.89 mV (`signoff sim` of the residue testbench on the extraction, runs of this tree).

Every other switch whose channel meets a node near mid-rail was checked the same way, with the gates on the rails and the node swept over its range (`bench/switch_conductance.sp`, run through `bench/conductance.toml`). The worst conductance is at ss_cold for every one of them:

| Switch | W/L (um), NMOS/PMOS | Range | Worst at ss_cold | At |
|---|---|---|---|---|
| input | 40/140 | 0.455 to 1.255 V | 7,946 uS (126 ohm) | 0.92 V |
| tie, summing-node, inner and outer vcm | 8/10 | vcm ± 0.1 V | 675 uS | 0.96 V |
| oa to inner plate (aoa, boa) | 8/10 | vcm ± 0.4 V | 673 uS | 0.96 V |
| res, direct, DAC | 5/14 | vcm ± 0.4 V (DAC ± 0.2 V) | 801 uS | 0.92 V |
| CMFB top plate (new) | 1/4 low-Vt | vcm ± 0.4 V | 161 uS | 0.87 V |
| CMFB bottom plate (new) | 1/4 low-Vt | vbcm ± 0.1 V | 221 uS | 0.79 V |

The stage's switches are all low-Vt and within the 2 kohm of the switch budget. The bias block and the comparators have no switch whose channel sits near mid-rail during conversion. The one device on vcm there, the power-down pull, is off.

**vcm excursion of 5.9 mV at ss_cold once the CMFB was mended.** With the new CMFB the residue testbench gave 5.88 mV at ss_cold, against 4.15 mV before. Three things added up. The broken refresh had fed the output common mode, 10 to 40 mV high, into vcm each cycle and lifted it by 1 to 3 mV, which hid the rest. vcm rested 1.3 mV low at ss_cold, of which 0.7 mV came from the reference divider, whose PMOS power-down switch exceeded the NMOS one by about 130 ohm (the tap sat 0.4 to 0.7 mV low at every corner), and 0.7 mV from the buffer's own systematic offset. The largest dip, 4.2 mV for a few nanoseconds, came when the input switch closed on a res 1 V away from the input, because the testbench's input had changed before the switch closed (next entry) and bank A, on res and vcm in the sample, passed the common-mode part of that jump to vcm. The divider's switches are now four times wider, which leaves the tap 0.09 to 0.17 mV low, and the testbench changes its input after the input switch has closed. The excursion is now 2.14, 3.50, 2.54 and 3.92 mV at tt, ss_cold, ss_hot and ff_hot. The buffer's own offset still moves from -0.66 mV at ss_cold to +1.35 mV at ff_hot with temperature, and the +1.16 mV mean at ff_hot is most of that corner's figure; it was left as it is.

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

**CLS inner plate meeting the OTA output before the direct switch was off.** The larger dummies load the direct switch's slow gate drivers, and in the first full sign-off run the CLS bank's inner plate met the OTA output 1.9 ns after the direct switch was fully off at typical and 0.9 ns before it at ff_hot. The two turn-on taps of the level-shift path were lengthened (L = 6 um), and the switches testbench in the clean-clone run of the README gives 4.40 ns at ff_hot and more elsewhere.

**Comparator reset with no margin.** The reset interlock let the comparator clock fall as the direct or input switch gate crossed mid-rail, so in the first full sign-off run the reset came 0.03 to 0.13 ns before the gate reached mid-rail at every corner. Res now counts as driven only after the gate has been past mid-rail for one delay cell, and in the clean-clone run of the README the reset comes at least 7.62 ns (ff_hot) after it.

**Power-down current of 17.9 uA at ff_hot.** A leakage run of the blocks alone at ff, 1.89 V, 125 C in power-down gave 14.5 uA for the switch network, 0.4 uA for the OTA, CMFB and bias together and 2 nA for a comparator. The PMOS devices of the switch network's logic, delay cells and drivers were at the minimum length of 0.15 um, which leaks strongly at the hot fast corner, as the comparator's PMOS did. They are now at L = 0.25 um, the same leakage run gives 16 nA for the switch network, and the power-down testbench gives 2.53 uA at ff_hot (``signoff sim`` of the powerdown bench).

**Input switch released 1.98 ns after the tie at ff_hot.** The repaired switches testbench reads both halves of every gate against its switched node, 10% of the supply past it, at full swing. The tie switch was then fully off only 1.98 ns before either half of the input switch began to turn off at ff_hot, under the 2 ns rule. The first delay cell of the sample path (XDS1) now has the level-shift taps' lengths, and the lead is 4.25 ns at ff_hot.

**Comparators never reset at the slow corners of the drawn stage.** In the clean-clone run of 85cce30 every conversion at ss_cold and ss_hot returned 0, 512 or 1023, the sums of twelve equal decisions. A one-conversion run of the convert testbench at ss_cold on the extraction showed the comparator clock rising once, at the first strobe, and never falling again. The reset waits until res is driven again, and on the drawn stage the direct switch turned on 46 ns after the estimate began, after the strobe in the middle of the estimate (41.7 ns), because its turn-on waited for the last tap of both the sample and the level-shift delay chains: three delay cells each, 43 to 46 ns drawn at ss_cold against about 10 ns in the schematic. The switches testbench read the schematic only, and only when each reset began, so it passed. At tt the same run had given code 128 for an input of -371 LSB (ideal 141), and the convert testbench with the earlier turn-on gives 141 there. The direct switch now turns on from the first level-shift tap and the second sample tap (a NAND3 of sb1, lb1 and s1xb), which still follow the release of the OTA output switches and of the input switch by one delay cell, and the falling paths of the sample and level-shift chains are shorter (PMOS L = 0.55 um instead of 1.1 and 0.75 um). The configuration now lists the switch network with its layout, so the switches testbench simulates the drawn network, and a new project row holds the length of each reset (`comparator_reset_width`, at least 2 ns). With these changes the one-conversion run resets the comparators every cycle, and the first two conversions at tt give codes 12 and 141 (runs of this session on the extraction).

**Level shift starting 58 ns into its 83 ns clock at ss_hot.** A run of the first residue point at ss_hot on the extraction showed the CLS bank's inner plate meeting the OTA output 58 ns after the level shift began, because the level-shift taps (L = 6 um, about 17 ns a cell drawn) waited out the direct switch's slow off edge many times over. The residue then had 23 ns to settle, read 1.1 % high at ss_hot and came out 8.9 mV off. This is the error that the notes below had put down to the CMFB's phase change. A run with the CMFB refreshed in the sample clocks only gave 7.15 mV (first residue) and 12.0 mV (held copy) at ss_hot against 8.9 and 13.2 mV, and it raised the vcm excursion at ss_cold to 7.76 mV, so that change was not kept. The level-shift cells are now L = 1.5 um (first tap) and 3 um (the other two). The inner plate meets the OTA output 36 ns into the level shift at ss_hot, the direct switch is fully off 4.39 ns before it at ff_hot, and the first residue at ss_hot is 0.34 mV (`signoff sim` of the switches and residue testbenches on the extraction).

**Estimate still settling at the strobe.** On the drawn stage the bank chain connected the DAC bank 21.5 ns after the estimate began at ff_hot and 30 to 37 ns at the slow corners (switches testbench on the drawn network, clean-clone run of 0a2eb63). At tt the residue was then 59 mV from its final value at the strobe, against the budget of 20 mV, and at ss_cold the convert testbench gave codes off by -45 LSB at -371 LSB and +19 LSB at 301 LSB. The gate crossings of the drawn switches testbench showed two causes. The bank cells' NMOS path (L = 2 um), which a rising bank takes, was about three times slower than their PMOS path (L = 0.35 um), so at ff_hot the DAC switch of a rising bank turned on 10 ns after the res switch turned off while a falling bank left only 3.6 ns; and the vcm switches of the inner plates waited for the level shift's third cell, on its slow falling path, and closed 32.6 ns into the estimate at ss_cold, 9 ns before the strobe, with a bank of capacitors as their load. A trial on a branch (exp, commit 34c14b5) widened the cells' restoring inverters and the res drivers and still left 832 for 301 LSB at ss_cold (INL 18.4 LSB), with 2.05 ns of gap at ff_hot.

Now the first bank cell is short (L = 0.5 / 0.25 um), because it only orders the inner turn-off before the outer one; the two others (L = 1.2 / 0.35 um) make the break-before-make gap; all three have restoring inverters three times the minimum; the res and DAC drivers are twice the width of the others; and the vcm switches turn on at the level shift's second cell. The NMOS length was tried at 0.7 um first, which left 0.85 ns of gap at ss_cold between bres and bm because the DAC switches' off ramps are slow there; the wider DAC drivers and L = 1.2 um give 4.53 ns at ss_cold and 2.83 ns at ff_hot. The DAC bank now connects 18.1 ns (rising bank) and 25.5 ns (falling bank) into the estimate at ss_cold and the vcm switches 24.7 ns, against 25.4, 27.3 and 32.6 ns. The convert testbench gives 13, 141, 383, 472, 565, 638, 813 and 1011 at ss_cold (INL 1 LSB) and the ideal codes at ss_hot (INL 0), against 44.3 and 13 LSB; the vcm excursion at ss_cold is 3.86 mV against 5.40; the first residue and the held copy at ss_cold are 0.820 and 7.05 mV, unchanged (`signoff sim` of the switches, residue and convert testbenches on the extraction).

**DAC connected 37 ns into the first estimate.** A cut residue run at ss_cold on the extraction (inputs 0.21, -0.19 and 0 V) with the bank changes above showed the first estimate after the sample starting late: the input switch opens 18 ns into the clock, the direct switch closes at 27 ns, and bank B's DAC switch only at 38 ns, because it waits for the sample chain's third cell on its falling path (L = 0.55 um). Until then res floats and the DAC bank's own coupling kicks it the wrong way (from 0.21 to 0.30 V while its final value is -0.38 V), so at the strobe at 41.7 ns the residue was about 0.68 V from its final value, and at the end of the estimate still 5.2 mV, which is what the CLS bank then holds. The third sample cell's falling path is now L = 0.25 um, and the second and third cells have restoring inverters three times the minimum (the delay cell's wo now sizes both of them). The DAC closes 29.2 ns into the first estimate at ss_cold and 15.7 ns at ff_hot (37.1 and 19.2 before), the direct switch 24.0 and 13.2 ns (25.5 and 13.7), with 2.90 ns of break-before-make at ff_hot and 4.07 ns at ss_cold. Taking the DAC from the second cell instead left only 1.64 ns between the bank's res switch and its DAC switch at ff_hot. The held copy went from 7.05 to 6.77 mV at ss_cold, from 3.99 to 3.16 mV at ss_hot and from 1.67 to 1.61 mV at ff_hot, but from 1.96 to 2.14 mV at tt; the first residue is unchanged within 0.01 mV (`signoff sim` of the switches and residue testbenches on the extraction).

**Level shift started earlier, not kept.** The CLS inner plate meets the OTA output 22.9 ns into the level shift at ff_hot and 30.6 ns at ss_cold, because it must wait for the direct switch's slow off edge, which starts at the level shift's first cell. A trial turned the direct switch off from the prompt tap (a NAND4 of sb1, lb0, lb1 and s1xb, so that it still turns on after the first cell) and shortened the three level-shift cells to L = 1 um, so that the inner plate met the OTA output at 14.0 ns (ff_hot) and 20.4 ns (ss_cold) with 4.30 ns of gap. The first residue improved, to 0.739 mV at ss_cold (0.820 before) and 0.122 mV at ss_hot (0.310), but the held copy went from 7.05 to 12.17 mV at ss_cold and from 3.99 to 5.97 mV at ss_hot. The prompt turn-off alone, with the cells as before, gave 6.40 mV at ss_hot and the same first residue as before, so the held copy follows the order of the direct switch's edge against the CLS bank's release, as the earlier entries found, and the first residue at ss_cold moves only 0.08 mV with 10 ns more settling. Neither change was kept (`signoff sim` of the residue testbench on the extraction, branches ls and ls3).

**The held copy's pattern at the corners (made by the testbench's input step, see Testbenches).** The held copy's error, offset removed, changes sign with the second decision: in the ss_cold run of the bank changes above it is +3.0, +5.1 and +7.1 mV for d2 = -1 and -5.9, -6.0 and -2.2 mV for d2 = +1, and it is largest where r1 = -0.38 V with d1 = +1 and d2 = -1 (input +0.21 V) at every corner, also with the sample chain changed (6.77, 3.16, 2.14 and 1.61 mV at ss_cold, ss_hot, tt and ff_hot). At tt the input -0.19 V, with the same r1 and d2 but d1 = 0, gives -0.51 mV against +2.14 mV. A least-squares fit of the six nonzero points to r1 and d2 gives -9.2 mV per unit of d2 and +8.4 mV per volt of r1 at ss_cold, with up to 1.07 mV left over, so the error looks more like a reference step of bank A in the second cycle about 1 % too large than like the OTA's gain at swing alone; the six points all have d2 equal to the sign of r1, though, so the fit cannot tell a step that follows d2 from an error that follows the sign of r1. At ss_hot in the trial above, points with the same r1 and d2 and d1 = +1 or 0 differ by 4.6 mV, so it is not linear in the decisions either. In the cut run at ss_cold with the bank changes (inputs 0.21 and -0.19 V, both r1 = -0.381 V and d2 = -1, d1 = +1 and 0), the OTA output ended the first level shift at -5.51 and -5.41 mV, so the CLS bank took nearly the same error from the first cycle in both, while their held copies differ by about 2 mV in the full run; the part that depends on d1 therefore arises in the second cycle, where bank B leaves its DAC level to become the CLS bank. It was not traced further.

**Power-down current of 4.5 uA at ff_hot from the running clock.** Of the 4.48 uA that the powerdown testbench read at ff_hot, about 4.2 uA was the clock switching the switch network's clock delay cell and the CMFB phase gates on vdda. A NOR gate with `pd` now stops the clock where it enters the network, ahead of the delay cell, whose outputs are swapped for the gate's inversion. The testbench now reads 0.33 uA with the clock running and 0.27 uA with it stopped at ff_hot (`signoff sim` of the powerdown testbench), and the non-overlap at ff_hot is 3.00 ns.

## Testbenches

**Loop bench operating point.** 1 Tohm resistors that gave the floating summing nodes and cmc their DC level were of the same order as the simulator's shunt conductance, which divided the servo voltage and left the OTA outputs at 0.14 V. The resistors are 1 Gohm, still open at every frequency that is plotted.

**Startup testbench operating point with KLU.** The unused load nodes of the wire-load subcircuit were left floating with only capacitors on them. The sparse solver tolerated this, but KLU reported a singular matrix and the operating point failed at every corner. Those nodes are now tied to ground.

**Loop testbench with no crossover.** At ss_hot the common-mode loop of the level-shift network has no unity-gain crossover, the measurement found nothing and the whole run was voided, gains included. The post script now names such networks, prints no margin for that corner (so both rows show as not measured) and still prints the gains.

**Open-loop gain read 15 dB low.** The DC feedback path of the gain test was a 1 Mohm resistor into 1 F, which loaded the OTA output with 1 Mohm at 1 Hz. It is now a 1 GH inductor.

**Comparator trip points quantised to the ramp step.** With ramps of ±100 mV around each threshold in 2 mV steps, the trip point is taken halfway between the last strobe before the output changes and the strobe at which it changes, so it reads to ±1 mV. Read at the changing strobe alone, as before, it carried a bias of up to one step.

**Start-up bench that could not fail.** Each bias line was timed to 1% of its own final value, so a bias stuck at zero current settled at once. Each line is now held to a window as well (gate lines at least 0.3 V from their rail, vcm within 10 mV of half the supply, the bias supply current averaged over a clock period within 30% of 40 uA), and a line that ends outside its window reads as the whole record. With the start-up pull removed from a copy of the bias, the bench gives 15,000 ns at tt.

**Common-mode margin read through one break.** The loop bench opened the common-mode loop at cmc with one voltage source between about 0.4 pF of CMFB capacitors and 0.26 pF of sink gates, so the reading could not fall much below -3 dB, and it gave 136.7 degrees at tt and no crossover at ss_hot. Both loops are now measured by double injection, a voltage and a current injection at each break, and a closed-loop common-mode step in each phase is printed as a cross-check. Each network's measures have their own names, so a network without a crossover can no longer borrow another's. The margins are 76.4 to 79.3 degrees (OTA) and 87.7 to 89.8 degrees (CMFB) with the drawn stage's wire loads (clean-clone run of the README).

**Convert check failed on a saturated code.** The convert post script required each code to lie within half an LSB of its decision sum over 8, and at ss_cold on the drawn stage a sum beyond the range came with a code that the control had clamped to 0 or 1023, so the run gave no figures. The check now rounds half up and saturates as the control does, and requires the code to equal that exactly.

**Stage testbench without KLU.** The stage's own configuration had no `[spice]` options, so its first run used the sparse solver and took over 33 CPU-minutes at tt. It now runs at reltol 1e-3 with KLU, as the converter's configuration does.

**Residue input stepped while res floated.** The residue testbench changed its input at the instant the first level shift started, while res was held only through the CLS bank. The off input switch couples vinp to resp by 30.5 fF in the extraction, every step in the testbench was upward, and the charge stayed in the CLS bank and so in the held copy. The inputs +0.21 and -0.19 V share r1 and d2 but had steps of 0.58 and 0.19 V, and their held copies differed by 2.66 mV at tt. The pattern that the entries above read as "largest at r1 = -0.38 V after d1 = +1" was this step. The generator now changes the input only inside a sample window, and a unit test fails any deck whose input moves outside one (`tests/residue_deck.test`, with a case stepped in the level shift). With only that change the first residue moved by at most 0.032 mV at every corner (0.080, 0.864, 0.326 and 0.106 mV at tt, ss_cold, ss_hot and ff_hot, against 0.092, 0.832, 0.32 and 0.13 mV), and the held copy went to 1.20, 4.87, 1.13 and 2.54 mV, against 2.14, 6.77, 3.16 and 1.61 mV.

The first repair put the new input 20 ns after samp rises. On the drawn network the input switch closes 35 to 44 ns after samp rises (switches testbench, ff_hot to ss_cold), and in the sample's first clock the direct switch is on for about 15 ns at ss_cold (from 18 to 33 ns after samp rises, switches testbench on the drawn network), because the level shift's first tap rises before the sample's first tap falls. So that input still changed while res floated or was driven by the OTA, and res jumped by up to 1 V when the input switch closed. The window now starts 50 ns after samp rises and ends 20 ns before it falls, and the input lands 55 ns after samp rises.

The converter in use sees its input move in every level shift, about 50 mV a side near Nyquist. That coupling is measured, not cancelled. Cancelling it needs a cross-coupled copy of the 40/140 um input switch on each side, which would add about as much capacitance again to res and the input, and most of the 30.5 fF is the switch's interleaved source and drain metal, which a copy matches only as well as it is drawn. The zero point of the residue testbench runs a third cycle, and its input steps by 0.4 V as its second level shift starts, so the third cycle's error against the second, both near zero, is the held copy's sensitivity (`residue.hold_step_mv_per_v`, 4.9 to 7.3 mV per volt over the corners). The model carries it. The third cycle costs two clocks of the testbench's 54.

**Wake testbench stalled from zero initial conditions.** The wake testbench now starts a conversion, aborts it with `pd` while the clock stops, and wakes from there. Started from vcm and cmc at zero with the converter running, as the earlier testbench did in power-down, the run took over an hour at tt: after release it needed about 57 Newton iterations a time point, against 4 to 9 elsewhere, and a start from the operating point took 3 minutes for the same 1.9 us. The initial condition is gone. The power-down pull takes vcm to 0.5 mV within the 335 ns of power-down, and cmc keeps the level that the aborted conversion left (0.61 V at tt), where a long power-down would let leakage take it to ground. That case is no longer simulated.

## Simulation cost and convergence

The four long testbenches (residue, convert, wake and powerdown) spend most of their time loading device equations. The analog core holds 668 transistors, and 552 of them are in the stage's switch network, whose delay cells, decoders and drivers switch in the 25 ns after each clock edge. In one conversion at typical, 92 % of the time points fall in the 25 ns after a rising clock edge or the 15 ns after a falling one, which is 48 % of the time. Each run also spends 12 to 15 s expanding and parsing the PDK's models.

The profile below is from `rusage all` at the end of each transient, in the runs made before this study (ngspice 45, KLU, reltol 1e-3). Every run used one core of a shared machine, and the load time of one Newton iteration varied from 3.1 to 5.1 ms with the machine's load, so compare iteration counts rather than seconds.

| Testbench | Simulated | Time points | Rejected | Newton iterations | Load time | Analysis time |
|---|---|---|---|---|---|---|
| residue, 17 inputs, trapezoidal at trtol 7 | 9.35 us | 14,166 | 2,753 | 72,783 | 226 s | 285 s |
| convert, trapezoidal at trtol 1 | 16.7 us | 87,142 | 25,373 | 368,535 | 1,350 s | 1,746 s |
| wake, trapezoidal at trtol 1 | 7.7 us | 36,497 | 10,615 | 155,164 | 551 s | 709 s |

Any XSPICE `A` device (a bridge or d_cosim) makes ngspice lower trtol from 7 to 1 for the whole circuit, so the three converter testbenches ran at trtol 1 and the residue testbench, which has none, at 7. The rejected points are truncation-error rejections at the switching edges. Raising itl4 from 10 to 40 left every count unchanged.

**Codes moved by up to 3 LSB at trtol 7.** With `set xtrtol=7` the converter ran about twice as fast but gave 16 instead of 13 for an input of -499 LSB. A single conversion of that input traced the cause to the fourth residue (-0.473 V), on which the low comparator decided that the residue was above -0.2 V, so the next residue left the range and no later decision could correct it. With trapezoidal integration at trtol 7 the simulator stepped over the rising comparator clock in one step of 0.84 ns (0 to 1.49 V), and both latch outputs fell from 1.8 V to about 0.9 V within that step, so the latch resolved from whichever solution Newton found and then rang from step to step. Every comparator clock edge in that run was crossed in one or two steps, against 8 to 10 steps over its real 0.19 ns edge at trtol 1. Lowering chgtol to 1e-15 or 1e-16 did not help. Gear integration resolves the edge in 5 or 6 steps at trtol 7 and does not ring, and the converter benches now run Gear at trtol 7 (`option method=gear` and `set xtrtol=7` before `tran`). This is a property of the simulation and not of the circuit. The same stepping happens in the residue testbench, where trapezoidal integration at trtol 7 left the held copy up to 0.33 mV (typical) and 0.83 mV (ff_hot) from the study run, against 0.09 and 0.31 mV with Gear (table below), so that testbench also runs Gear at trtol 7. Gear doubles its Newton iterations.

The costs of the settings tried were measured on the first 1.23 us of one conversion at typical:

| Setting | CPU time | Time points | Steps over a comparator clock edge |
|---|---|---|---|
| trapezoidal, trtol 1 | 132 s | 5,764 | 8 to 10 |
| trapezoidal, trtol 2 | 101 s | 3,771 | 6 to 10 |
| trapezoidal, trtol 3 | 87 s | 3,078 | 2 to 6 |
| trapezoidal, trtol 7 | 47 s | 1,744 | 1 or 2 |
| trapezoidal, trtol 7, chgtol 1e-16 | 114 s | 4,572 | 2 |
| Gear, trtol 7 | 85 s | 3,192 | 5 or 6 |
| Gear, trtol 1 | 180 s | | 15 or more |
| Gear, trtol 1, reltol 3e-4, 2 ns largest step | 246 s | | 22 or more |
| Gear, trtol 1, reltol 1e-4, 1 ns largest step | 331 s | 19,299 | 30 or more |

**Device bypass.** `.option bypass=1` saved 21 % on a short residue run but moved the held copy by up to 1.1 mV, so it is not used.

**Short warm-up in the residue testbench.** After the operating point the OTA output common mode starts at 0.11 V, because the operating point leaves the switched-capacitor CMFB far from its steady state, and it is still 9 mV from its final value after 10 clocks. A warm-up of 4 clocks instead of 10 moved the first input's residue by 0.03 mV, its held copy by 0.56 mV, and the vcm excursion from 47 to 93 mV, so the warm-up stays at 10 clocks.

### Settings and the convergence study

| Testbench | Settings in use | Study run (`--at tight=1`) |
|---|---|---|
| residue | Gear, trtol 7, reltol 1e-3, 5 ns largest step | trapezoidal, trtol 1, reltol 1e-4, 1 ns |
| convert, wake, powerdown | Gear, trtol 7, reltol 1e-3, 5 ns | Gear, trtol 1, reltol 3e-4, 2 ns |

The converter's study run is less tight than the residue's because Gear at trtol 1, reltol 1e-4 and 1 ns costs 3.9 times the run in use (about 70 CPU-minutes a corner), against 2.9 times at reltol 3e-4 and 2 ns. To repeat the study on a new design, run each testbench twice at each corner and compare `convert.dat` and `residue.dat` of the two runs:

```
signoff sim signoff/solace.toml convert residue --corner tt --samples 0 -j 2
signoff sim signoff/solace.toml convert residue --corner tt --samples 0 -j 2 --at tight=1 --out build/signoff/tight
```

The residue testbench's first residue, which its rows read, agrees with the study run within 0.018 mV at every corner. The held copy agrees within 0.09 mV except at ff_hot, where it differs by up to 0.31 mV at ±0.79 V and 0.13 mV near the thresholds, with the sign opposite to d2. The held copy has no row, and at ff_hot it is a measurement to about 0.3 mV only. Each line gives the run in use against the study run (`signoff sim` of the residue testbench without and with `--at tight=1`, no mismatch).

| Corner | error_mv | Largest first-residue change | hold_error_mv | Largest held-copy change | vcm_excursion_mv |
|---|---|---|---|---|---|
| tt | 0.017 against 0.018 | 0.002 mV | 0.716 against 0.768 | 0.089 mV | 52.4 against 54.4 |
| ss_cold | 0.419 against 0.431 | 0.018 mV | 1.741 against 1.750 | 0.070 mV | 57.1 against 57.7 |
| ss_hot | 0.015 against 0.012 | 0.004 mV | 4.589 against 4.582 | 0.024 mV | 50.5 against 52.4 |
| ff_hot | 0.009 against 0.012 | 0.007 mV | 2.031 against 1.739 | 0.306 mV | 55.4 against 55.9 |

The same nine inputs were also run with trapezoidal integration at trtol 7, the residue testbench's settings before the change. The largest changes against the study run were:

| Corner | First residue, trapezoidal | First residue, Gear | Held copy, trapezoidal | Held copy, Gear |
|---|---|---|---|---|
| tt | 0.008 mV | 0.002 mV | 0.33 mV | 0.09 mV |
| ss_cold | 0.072 mV | 0.018 mV | 0.16 mV | 0.07 mV |
| ss_hot | 0.004 mV | 0.004 mV | 0.24 mV | 0.02 mV |
| ff_hot | 0.017 mV | 0.007 mV | 0.83 mV | 0.31 mV |

In the convert testbench the decision sum over 8 moves by at most one step of 1/8 LSB between the run in use and the study run, at every corner and for every input. The eight codes are the same at tt, ss_cold and ss_hot. At ff_hot the sum for -499 LSB is 13.5 in use and 13.375 in the study run, exactly on and just below a rounding boundary, so the code is 14 or 13 and inl_lsb reads 0.87 or 0 LSB. The testbench before the change (trapezoidal at trtol 1) also gives 13 there, so at ff_hot the run in use reads inl_lsb 0.87 LSB where two other settings read 0, still inside the 2 LSB row. A decision on a late residue near its threshold depends on microvolts, and a code changes when its sum sits on a rounding boundary, so a code can differ by one LSB between any two settings. The fine figures are measurements to 1/8 LSB. The average reference currents are small differences of large charges and moved by up to 12 %.

| Corner | Codes in use | Codes of the study run | Sum over 8 in use | Sum over 8 of the study run |
|---|---|---|---|---|
| tt | 13 141 383 472 565 639 813 1011 | the same | 13 140.875 382.75 471.875 565.125 639.125 813.125 1011 | 13 140.875 382.875 471.875 565.125 639.125 813.125 1011 |
| ss_cold | 13 141 383 472 565 639 813 1011 | the same | 13.25 141 383.125 472.125 564.875 638.875 812.875 1010.625 | 13.375 141 383.25 472.125 564.875 638.75 812.875 1010.625 |
| ss_hot | 14 141 383 472 565 639 813 1010 | the same | 14 141 383.125 472.125 564.875 638.875 813 1010 | 14 141 383.125 472 564.875 638.875 813 1010 |
| ff_hot | 14 141 383 472 565 639 813 1011 | 13 141 383 472 565 639 813 1011 | 13.5 141 383 472.125 564.875 639 813 1010.625 | 13.375 141 383 472 565 639 813 1010.625 |

| Corner | inl_lsb | fine_inl_lsb | fine_offset_lsb | fine_gain_error_pct | active_ma | vrefp_ua | vrefn_ua |
|---|---|---|---|---|---|---|---|
| tt | 0 against 0 | 0.25 against 0.125 | 0 against 0 | 0 against 0 | 0.301 against 0.301 | 0.53 against 0.48 | 0.51 against 0.45 |
| ss_cold | 0 against 0 | 0.17 against 0.28 | -0.06 against 0.0025 | -0.062 against -0.075 | 0.228 against 0.229 | 0.69 against 0.70 | 0.70 against 0.71 |
| ss_hot | 0.74 against 0.74 | 0.74 against 0.74 | 0 against 0 | -0.20 against -0.20 | 0.320 against 0.320 | 0.49 against 0.49 | 0.45 against 0.45 |
| ff_hot | 0.87 against 0 | 0.39 against 0.28 | 0.065 against 0.0025 | -0.087 against -0.075 | 0.417 against 0.417 | 0.47 against 0.48 | 0.46 against 0.48 |

The wake testbench gives 960, 960 and 960 at every corner in use, as it did at typical before the change. Its study run was not made. The powerdown testbench gives 2.476 uA at ff_hot in use and 2.488 uA in its study run, against 2.530 uA from the testbench before the change (trapezoidal at trtol 1, 48 periods from 5010.5 ns).

### Shorter testbenches

The residue testbench converted nine inputs: the ends (±0.79 V), both sides of each decision threshold (±0.19 and ±0.21 V), zero, and ±0.45 V, where d1 = ±1 and d2 = 0 tests the per-bank selects. It now converts the seven without ±0.45 V, whose first residue is 0.1 V, which saves a fifth of each of its 34 runs. The wake testbench leaves power-down at 167 ns instead of 500 ns and starts 1 us later, as before. The powerdown testbench starts a conversion at 150 ns, aborts it with pd at 600 ns after three comparator strobes, which settle both comparator latches, and averages the supply current over twelve clock periods from 2010.5 ns instead of 48 periods from 5010.5 ns. In a longer run at ff_hot the twelve periods from 2010.5 ns gave 2.476 uA, the twelve from 5010.5 ns 2.464 uA and the 48 from 2010.5 ns 2.469 uA. Every long testbench ends its transient with `rusage all`, so its log holds the counts used here.

### Run time

The times are the elapsed times of single-threaded runs (`signoff sim` with `--samples 0`), which follow the machine's load. The testbenches before the change print no `rusage`, so their times at corners other than typical include about 5 s of `signoff` itself.

| Testbench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| residue before (17 inputs, trapezoidal at trtol 7) | 293 s | 362 s | 314 s | 431 s |
| residue after | 392 s | 362 s | 384 s | 429 s |
| convert before (trapezoidal at trtol 1) | 1,754 s | 2,053 s | not run | 1,990 s |
| convert after | 1,353 s | 1,395 s | 1,170 s | 1,072 s |
| wake before (trapezoidal at trtol 1) | 717 s | 908 s | not run | not run |
| wake after | 696 s | 674 s | 556 s | 508 s |
| powerdown before | | | | 428 s |
| powerdown after | | | | 99 s |

At typical the Newton iterations went from 72,783 to 79,775 for residue, from 368,535 to 258,168 for convert and from 155,164 to 107,634 for wake, and powerdown takes 18,384 at ff_hot. The four corners of convert take 83 CPU-minutes and those of wake 41. One residue run takes about 6.5 minutes, so the four corners and the 30 mismatch samples take about 220 CPU-minutes. The study runs cost 2.9 times the runs in use for convert (3,868 to 4,051 s) and 2.5 to 3.7 times for residue (984 to 1,330 s). The 30 mismatch samples of the residue testbench were not run with the new settings.

Before the change the residue testbench gave error_mv of 0.027, 0.371, 0.013 and 0.010 mV at tt, ss_cold, ss_hot and ff_hot, and hold_error_mv of 0.849, 1.882, 4.826 and 2.463 mV. The wake testbench gave 960 for all three conversions at tt and ss_cold, and the convert testbench gave the ideal codes 13, 141, 383, 472, 565, 639, 813 and 1011 at tt, ss_cold and ff_hot.

### On the drawn stage

The extraction costs more than twice as much a Newton iteration as the schematic, while the iteration counts stay close. The first stage testbench (nine inputs, six clocks a point) took 85,152 iterations and 859 s at tt on the extraction, against 79,775 iterations and 392 s for the residue testbench on the schematic. The convert testbench took 285,623 iterations, 65,414 time points and 3,517 s at tt on the extraction (`signoff sim` of the convert bench), against 258,168 iterations and 1,353 s on the schematic. The extraction holds 6,693 capacitors beside 825 MOS devices, and the load time grows with them.

The stage's own testbench reads only the first residue, so it converts seven inputs (the ends, both sides of each threshold and zero) in four clocks a point, 3.2 us in all against 5.3 us for the residue testbench, and takes 9.5 minutes at tt instead of 14.6. Its first residue moved from 0.663 to 0.684 mV at tt with the shorter schedule, on the stage drawn before the OTA and the switch network were changed.


A cut residue run at tt (the first two points, 2.1 us) took 177 s on the extraction (31,153 iterations, 7,015 time points, 108 s of load time) and 114 s with every parasitic capacitor of the extraction removed (28,687 iterations, 4,895 time points, 75 s of load time), so the capacitors cost about a quarter of each iteration's load (3.5 against 2.6 ms) and add 43 % more time points. The same cut run with ngspice's device bypass (`option bypass=1`) took 148 s, but moved the common mode of res by 18 mV and the differential residue by 0.5 mV, so it is not used. In the clean-clone run of the README one residue run at tt (4.52 us, 74,044 Newton iterations) took about 15 minutes with up to ten runs sharing the cores; at the cut run's pace it would take about 7 minutes alone.

### Trials of faster settings and the budget

These runs cut the residue testbench of the clean-clone run of 0a2eb63 at tt on the extraction to its warm-up and first input (-0.79 V, 1.36 us, first residue and held copy), each run alone on one core while other runs shared the machine, and compare each setting with the study's settings (trapezoidal, trtol 1, reltol 1e-4, 1 ns largest step).

| Setting | Newton iterations | Time points | First residue change | Held copy change |
|---|---|---|---|---|
| Gear, trtol 7, 5 ns (in use) | 18,893 | 4,217 | +0.004 mV | +0.112 mV |
| trapezoidal, trtol 7 | 10,564 | 2,216 | +0.002 mV | +0.239 mV |
| trapezoidal, trtol 7, xmu 0.3 | 12,284 | 2,222 | -0.032 mV | +0.822 mV |
| trapezoidal, trtol 7, xmu 0.2 | 12,766 | 2,310 | -0.047 mV | +1.206 mV |
| Gear, trtol 12 | 14,909 | 3,051 | +0.005 mV | +0.252 mV |
| Gear, trtol 7, 10 ns largest step | 19,211 | 4,245 | +0.014 mV | +0.092 mV |
| study settings | 50,822 | 15,079 | 0 | 0 |

Damping the trapezoidal rule (xmu below 0.5) moves the held copy by up to 1.2 mV and saves less than the plain rule, and Gear at trtol 12 saves 21 % of the iterations but doubles the held copy's change, against a row of 2.3 mV that the held copy misses by 0.35 mV or less at tt. A longer largest step saves nothing. None of them is used.

Eight copies of the same 1.2 us cut run started together took 119 to 143 s of analysis each, against 93 s for one run alone, so eight runs sharing the cores cost about 1.35 times the CPU time of runs made one at a time. In the clean-clone run of 0a2eb63 one residue run at tt took 11.4 ms a Newton iteration (770 s, 67,697 iterations), against 7.6 ms in the eight-copy test and 5.7 ms alone, which suggests that more than eight runs shared the cores during that CI run, so its 578 CPU-minutes may be high by up to about a third.

The warm-up was looked at again but not changed: at time zero the operating point leaves cmc at vcm (0.900 V) where the loop needs 0.642 V at tt, and the OTA output common mode at 0.06 V, which reaches 0.898 V only after ten clocks. An initial condition on cmc would need its settled value at each corner, which the testbench does not know, so it was not run.

Counted alone, the residue testbench takes about 6.4 CPU-minutes a run on the extraction (67,697 iterations at 5.7 ms), so its 30 mismatch samples alone need about 190 CPU-minutes, more than the budget of 150 for the whole sign-off. Each iteration evaluates 883 MOS devices (669 of them in the switch network; netgen counts 640 devices once parallel fingers are merged) and 6,698 capacitors. Meeting the budget needs each run of the drawn stage to be about two and a half times cheaper, which no setting above gives at the held copy's accuracy; fewer devices in the switch network (its decode, delay cells and the parallel fingers of its switches) are the remaining lever and were not tried.

## Layout

The stage is drawn in Magic from the PDK's device generators and extracted with capacitance only. Each entry below is a failure met while it was drawn, with its cause and fix. The figures come from `signoff extract` of the stage and from the residue testbench on the extraction at tt.

**Finger widths rounded down by the generator.** Wide PMOS devices were drawn 133 um wide against 140 um in the schematic, because the generator rounds a finger width down unless it is a whole number of hundredths of a um. The fingers are now split that way, and the finger width is computed in floating point.

**Gate contacts on alternate ends.** For L under 0.26 um with several fingers the generator puts the gate contacts on alternate ends. Such devices are drawn as separate single-finger devices, 0.65 um apart so that the implants meet their spacing rule.

**MIM rules against the array's tracks.** Tracks 1.2 um from the bottom plates gave 72 errors each of capm.2b_a (KLayout) and capm.11 (Magic). The tracks now keep 1.3 um from the plates.

**Floating substrate under the array.** Without a tap the array's substrate picked up 7 to 17 fF from each net. A tap ring ties it to vssa.

**OTA inputs shorted in the first LVS.** Twin buses of interleaved rows were given one level where their spans overlapped. Twins now share a level only when their spans are apart.

**resn shorted to vssa.** The array script redefines its width at its end to include the tap ring, so n-side positions computed afterwards were 5 um off. They are now mirrored from the p side.

**First residue off by 4.9 mV and held copy by 70 mV on the first extraction.** The first assembly placed every net of the switch network in one channel. The summing node coupled 21.8 fF to the OTA output, the inner plates 10 to 16 fF to it, the plates of bank B had 7.3 fF more wiring between them than those of A and CF (a 0.7% ratio error), and inner plates coupled up to 10.6 fF to other banks' outer plates. Inner and outer plates now run in separate bands and buses with vssa between groups and in the gaps between units, each signal net of the switch network has its own shielded track next to each row, and the OTA's columns put the outputs outermost. The bank wiring is now 46.07, 46.07 and 46.10 fF, the summing node couples 4.5 fF to the OTA output, and the first residue is within 0.62 mV. The shields raised the summing node's capacitance to vssa from 67 to 117 fF.

**Held copy off by 30 mV after the shielding.** Netlist studies of the extraction traced about 20 mV to the source and drain finger metal inside the switches that join the OTA output to the summing node and to the inner plates (about 3.9 fF each for an 8/10 um switch), which no shield reaches, and about 9 mV to the wiring load on the direct switch's gate lines (140 fF and 79 fF), which slows its current-starved off edge and unbalances its res-side dummies. Both need a change in the switch network itself.

**OTA sinks without a common centroid at the new sizes.** The sinks went from 5 and 5 fingers to 2 and 6, so pairing the vbn row with the cmc row no longer centred each side. Each sink row is now drawn as single fingers with the vbn sinks in the middle of the cmc sinks, each row is its own mirror image, and the second row swaps the halves.

**Input cascode nodes split across two rows.** The input pair spans two rows, so the new nets dinp and dinn appeared twice in LVS. They now rise on the innermost column, and the input cascodes sit beside the pair in both rows.

**Held copy 30 mV off, from the metal inside the oa switches.** The source and drain metal of the tie, aoa, boa and direct switches couples oa by 3 to 4 fF to the summing node, the inner plates and res, which no shield reaches. Each of these switches now has an always-off copy of its own size beside it, wired to the other output, so that only the common mode of oa reaches the node. The difference that a summing-node or inner-plate net sees between oap and oan is now at most 0.36 fF, against 4.5 fF from oap alone before.

**Direct-switch gate ramps four times slower on the drawn stage.** About 100 fF of wiring on gn_dir and gp_dir stretched their current-starved edges to 29.8 and 20.0 ns, against 6.7 and 5.4 ns in the schematic, and the held copy depends on the order of the two edges as much as on their speed. The interlock now reads gn_dir through a buffer beside its driver, which took 43 fF off the line, and the limiters are W = 3 um (NMOS) and 1.9 um (PMOS), chosen from cut residue runs at tt and ff_hot. At tt the held copy on the extraction went from 30.6 to 1.57 mV. The schematic, which has no wiring on these lines, now ramps faster than the drawn stage, and its held copy at tt is 4.42 mV.

**Dummies drawn as 23 fingers of 0.37 um.** A trial width of 8.51 um for the PMOS res-side dummies has no split into whole hundredths under the row's finger limit but 23 fingers of 0.37 um, which the script drew and the kit's models do not cover, so every run at that width stopped with no model for the device. The widths used are 3.72 and 8.5 um, and the switch network's script now stops on a width whose fingers would come out under 0.42 um.

**Slow corners on the drawn stage (superseded by the switch network entries above).** At ss_cold and ss_hot both residue rows miss on the extraction. In the level shift, about 23 ns before the residue is read, the CMFB's phase change kicks the differential res by about 130 mV at ss_hot, and it has not settled when the residue is read. The crossing tracks of the off copies doubled the wiring on each OTA output (144 to 283 fF), and the delayed phases on the drawn stage leave less time to settle. Neither the copies' devices nor the 36 fF between the two outputs explain the difference alone in netlist studies. A count of the extraction's couplings from every net that has no twin on the other side (the phases, vcm, cmc, the clocks and the supplies) to the p and n nets of oa, res, the summing nodes and the plates found them equal within 0.8 fF, except vcm, which couples 4.42 fF to oap and 0.67 fF to oan. So the kick is not an imbalance of the wiring; it is most likely the CMFB's common-mode step turned differential by the OTA at full swing, with less time left to settle because the drawn delay cells move the phase change later. Moving the phase change earlier in the period or taking wiring off the delay cells, a crossing of one track a net with a shield between them, and the phases' timing measured on the extraction are the next steps. In the convert testbench of the clean-clone run of 85cce30 the converter returned only codes 0, 512 and 1023 at ss_cold and ss_hot, the sums of twelve equal decisions, which the residue errors above cannot cause, and which points at comparators that are not reset between cycles on the drawn stage there. The reset interlock is measured on the schematic only, so it is the first thing to measure on the extraction. At tt the same run gives 12.3 LSB of INL (code 128 for an input of -371 LSB), which is not traced either.
