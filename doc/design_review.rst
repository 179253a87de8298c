Design review findings
======================

The plan of SOLACE was reviewed before any circuit was designed, and a second set of cases was
raised later against the plan and the requirement. Each finding below names the failing case, how
serious it is, the fix that the design carries, and the test or run that covers it. A figure
quoted from "the run of the README" comes from the sign-off run whose results table is in the
README. The other figures come from the runs named in each line, made when the finding was fixed.
A finding whose test is not built yet says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A single DAC select for the stage changes the hold bank's outer plates in the middle of a
       level shift, while that bank still sets the residue (vin = +0.45 V, d1 = +1, d2 = 0), so the
       residue jumps by Vref.
     - Breaks DC codes, wake and model agreement
     - Each bank has its own select register (``sela_p``, ``sela_m``, ``selb_p``, ``selb_m`` in
       ``solace_ctrl``). A decision loads only into the bank that holds the residue it was taken on,
       on the first falling edge after its strobe, while that bank's DAC switches are open.
     - ``residue`` bench, second cycle with the selects in the control's timing and vin = +0.45 V
       among its 17 inputs (``hold_error_mv``); ``convert`` bench.
   * - R2
     - Comparators strobed on the edge that ends the estimate leave half of their kickback in the
       floating level shift, about 5 mV at the residue.
     - Risks DC codes
     - Strobe on the falling clock edge in the middle of the estimate, stay latched through the level
       shift, reset at the start of the next estimate. The first decision strobes at the start of
       clock 1 and resets at the start of clock 2.
     - ``residue`` bench with both comparators on the residue nodes (``hold_error_mv``).
   * - R3
     - Charge left on the floating residue node by the switch from the OTA output stays in the held
       copy, a radix error of about 1.2 % for a switch sized for the weak corner.
     - Breaks DC codes at typical
     - Small, dummy-compensated direct switch opened on a slow edge, inner plates released first,
       nothing else switching on the residue node during the level shift.
     - ``residue`` bench ``hold_error_mv``. With the first dummies, sized on the switch alone, the
       held copy was off by 7.9 mV at r1 = -0.78 V (``signoff sim`` of the residue bench at tt).
       With dummies sized in the stage it is within 1.23 mV over the 17 inputs at typical and
       4.67 mV at ``ss_hot``.
   * - R4
     - The radix budget did not add up and used the wrong rule for an RSD stage.
     - Risks DC codes at typical
     - Radix error is the sum of four terms, at most 0.003; settling to 0.005 %; OTA gain at least
       68 dB at every corner.
     - ``convert`` bench with inputs of -129 and +127 LSB, within 2 LSB of the major transitions.
   * - R5
     - At the slow corners, high bias resistance and high MIM capacitance cut gm and stretch the
       settling time constant to about 9 ns.
     - Risks DC codes at the slow corners
     - Settling budgeted at the slow corners with resistance and capacitance high.
     - ``residue`` and ``loop`` benches at ``ss_cold`` and ``ss_hot``. The first residue stays
       within 0.36 mV at every corner, but the held copy is off by up to 4.67 mV at ``ss_hot``, and
       the slow corners are not closed yet.
   * - R6
     - Under a constant-gm bias the overdrive at 125 C is two to three times that at -40 C, so at
       ``ss_hot`` the low-side cascode leaves saturation at ±0.4 V and the gain collapses.
     - Risks DC codes at ``ss_hot``
     - Swing headroom is taken at ``ss_hot`` around 0.855 V. The OTA gain is printed at 0 and
       ±0.4 V per side.
     - ``loop`` bench gain figures. At typical the gain is 75.0 dB at the output common mode and
       68.9 dB at ±0.4 V. At ``ss_hot`` it falls to 46.9 dB at ±0.4 V (55.3 dB at ``ff_hot``), and
       the common-mode loop of the level-shift network loses its crossover, so this case still
       fails and both phase-margin rows stand in ``signoff/pending``.
   * - R7
     - The sample network (output tied to input, feedback factor 1) has a higher crossover than the
       estimate network and less phase margin.
     - Risks both phase-margin rows
     - The loop bench covers the sample, estimate and level-shift networks, differential and
       common mode, with the real tie switch and source, and reports the minimum.
     - ``loop`` bench. At typical the sample network is the worst, 88.3 degrees at 71 MHz.
   * - R8
     - The ±200 mV decision redundancy was spent exactly, and no bench measured trip points or
       kickback.
     - Risks SNDR
     - Budget rebuilt with at least 35 mV left for d1. The comparator bench gives trip error and
       kickback, and the spread over 30 mismatch samples, held by the project's own rows.
     - ``comparator`` bench and its three rows.
   * - R9
     - With d = 0 shorting the hold bank's outer plates, the OTA input loses its common-mode path
       and the common-mode loop loses margin.
     - Risks the CMFB phase margin
     - d = 0 puts both outer plates on ``vcm``, so the common-mode network is the same for every
       decision.
     - ``loop`` bench at d = 0, where the common-mode margin is within 3 degrees of d = ±1.
   * - R10
     - At ``ss_cold`` the low-Vt PMOS is nearly off near 1.0 V, and the input switch adds a
       signal-dependent delay.
     - Costs margin, risks SNDR at ``ss_cold``
     - On-resistance taken as the worst over each switch's range at ``ss_cold``, PMOS halves sized
       at 1.0 V.
     - Switch block's own on-resistance sweep. The transistor sine near Nyquist at ``ss_cold`` is
       not built yet.
   * - R11
     - The CPU budget counted one configuration only.
     - Costs margin on the CI time
     - The budget covers both configurations and all planted faults. The convert deck is the first
       to shorten.
     - CI wall time and each bench's CPU time, recorded in the README.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The comparator reset and the end of the level shift come from the same clock edge, but the
       comparator clock came straight from the control while the phases pass through the phase
       generator. The reset could kick the residue node before it is driven again and leave charge
       in the held copy, or disturb the input sample at clock 2.
     - Risks DC codes
     - The comparator clock is made inside ``switches``: ``comp_clk = !pd & (cclk | !(input on |
       direct on))``, from the real gate signals of the input and direct switches. A reset therefore
       waits until the residue node is driven again.
     - ``switches`` bench and the project's row ``comparator_reset_interlock``, which holds the
       comparator reset at or after the moment res is driven again at the end of the sample, of a
       level shift and before the next sample. The first full sign-off run found the reset 0.03 to
       0.13 ns early at every corner, so the interlock now waits one delay cell more. On the drawn
       stage the direct switch then turned on after the strobe at the slow corners, so the
       comparators were never reset there; the bench now simulates the drawn switch network and
       the row ``comparator_reset_width`` holds each reset to at least 2 ns (12.0 ns at worst,
       ss_cold, and the reset 7.62 ns after the drive at worst, ff_hot, in the run of the
       README); ``residue`` bench ``hold_error_mv``.
   * - S2
     - The binding residue row holds on the extracted stage in the mismatch run, but the plan ran
       mismatch on the schematic only. Layout coupling and device mismatch can add up past the
       limit with neither run failing.
     - Risks the residue row
     - The 30 mismatch samples of the residue bench run on the extracted ``cls_stage``, whose
       devices keep the kit's mismatch parameters.
     - ``residue`` bench, rows ``residue_error_mismatch`` (0.352 mV at worst, met) and
       ``hold_error_mismatch`` (1.92 mV at worst, met) in the run of the README; the samples'
       first residues range from 0.055 to 0.352 mV.
   * - S3
     - Power-down during a conversion was undefined. A frozen sequencer could resume with discharged
       banks, swallow the next start and mark a meaningless code as valid.
     - Risks the wake row
     - ``pd`` aborts any conversion, clears the sequencer to idle and suppresses ``valid``. The next
       ``start`` after release begins a fresh conversion.
     - ``tests/rtl/pd_abort_tb.sv`` (Icarus, run by ``make unit``) raises ``pd`` at each of the 24
       clocks of a conversion, releases it, starts 1 us later and checks the code and that no stray
       ``valid`` appears. With the clock stopped in power-down the abort needed the asynchronous
       clear of G4. The full logic bench is not built yet.

Findings on the first cut
-------------------------

The first converter that ran on transistors was reviewed from its netlists, testbenches and the
logs of a clean-clone sign-off run. The figures below come from the ``signoff sim`` runs named in
each line, on the drawn and extracted stage unless a line says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The loop bench broke the common-mode loop at ``cmc`` with one voltage source between two
       capacitive impedances of similar size, so its reading could not fall much below -3 dB. The
       136.7 degree margin at typical and the missing crossover at ``ss_hot`` described the
       method, not the circuit.
     - Both phase-margin rows unproven
     - Both loops are measured by Middlebrook's double injection (a voltage and a current
       injection at each break, combined), and a closed-loop common-mode step in each phase is
       printed as ``cm_settle_ns``.
     - ``loop`` bench at every corner, with the wire loads of the drawn stage: OTA margin 76.4 to
       79.3 degrees, CMFB margin 87.7 to 89.8 degrees, common-mode step settled in 59 to 79 ns
       (clean-clone run of the README).
       ``tests/loop.test`` holds cases with a known loop, a reversed sign, no crossover and a
       garbled record.
   * - F2
     - At ``ss_hot`` the held copy was off by 4.8 mV at r1 = +0.78 V, because the OTA gave about
       47 dB at ±0.4 V per side, and no row held it.
     - Risks SNDR, DNL and model agreement at ``ss_hot``
     - The OTA was resized for swing at 125 C (wider tail, sources and cascodes at lower current
       density, input cascodes, cascode gates from low-density diodes), giving 71.2 dB at ±0.4 V
       at ``ss_hot``. The project's rows ``hold_error`` and ``hold_error_mismatch`` hold the held
       copy to 2.3 mV.
     - ``residue`` bench at every corner and in 30 samples. On the schematic at ``ss_hot`` the
       held copy is within 2.19 mV. On the extraction it is within 1.59 mV at every corner and
       1.92 mV in the samples in the run of the README.
   * - F3
     - The start-up bench timed each bias line to 1 % of its own final value, so a stuck bias
       passed.
     - ``bias_startup`` unproven
     - Each line is held to a window: gate lines 0.3 V from their rail, ``vcm`` within 10 mV of
       half the supply, the bias supply current within ±50 % of its design value. A line that
       ends outside its window reads as the whole record.
     - ``startup`` bench (705 to 907 ns over the corners) and the planted fault
       ``startup_pull_removed``, which gives 15,000 ns, in the run of the README.
       ``tests/posts.test`` holds cases for a stuck line, a ``vcm`` off its window and a starved
       current.
   * - F4
     - The non-overlap row read only NMOS gates at fixed voltages.
     - Risks the held copy and DC codes at ``ff_hot``
     - Both halves of every pair that must not conduct together are read against their switched
       node, 10 % of the supply past it, at every corner.
     - ``switches`` bench and the row ``switch_nonoverlap``, on the drawn switch network: 3.00 ns
       at worst (``ff_hot``) in the run of the README.
   * - F5
     - A failed measure in the loop bench's control loop kept the previous network's crossover.
     - Margins and gains lost at a corner
     - Each network's measures get their own names, and a network without a crossover prints
       that it has none.
     - ``loop`` bench, ``tests/loop.test`` case with no crossover.
   * - F6
     - The sign-off used about 370 CPU-minutes, too much for a 2-core machine within 120 minutes.
     - Nothing lands once CI outgrows its limit
     - The cost was profiled, the residue bench cut to seven chosen inputs, the long benches moved
       to Gear integration at trtol 7 after a convergence study, the stage's own bench cut to the
       first residue, and the two configurations run side by side. Damped trapezoidal
       integration, Gear at trtol 12 and a 10 ns largest step were measured against the study's
       settings and not used: the longer step saves nothing, and the others move the held copy by
       0.25 to 1.2 mV.
     - README bench table; design notes, trials of faster settings and the budget. The budget of
       150 CPU-minutes is not met, see ``signoff/pending``.
   * - F7
     - The convert bench's integer codes hid any error under half an LSB.
     - Figures overstate accuracy
     - The twelve-decision sum over 8, read through the d_cosim wrapper, gives fine figures to
       1/8 LSB beside the codes, and the reference currents are printed.
     - ``convert`` bench; ``tests/posts.test`` cases for a misread sum, saturated codes and
       rounding half up.
   * - F8
     - The comparator ramp spanned ±30 mV, less than the 40 mV row, and only one trip direction
       entered the spread.
     - The offset row could fail as an error
     - The ramps span ±100 mV around each threshold in 2 mV steps, and every trip direction of
       both comparators has its own 3-sigma row.
     - ``comparator`` bench, 30 samples, four rows.
   * - F9
     - The convert codes moved by up to 3 LSB with ``xtrtol`` 7.
     - DC-code figures unproven
     - Trapezoidal integration stepped over the comparator clock edge in one step and the latch
       resolved from whichever Newton solution came first. Gear integration resolves the edge in
       five or six steps, and a convergence study at every corner holds the codes and residues.
     - Design notes, section on simulation cost and convergence.
   * - F10
     - ``vcm`` moved by 46 to 57 mV with the phases and the signal.
     - Risks the held copy in mismatch and SNDR
     - A unity-gain buffer of 36 uA drives ``vcm``, which carries 45 pF of decoupling and a
       wake-up precharge. The residue bench prints the largest excursion, held by the project's
       row ``vcm_excursion`` (5 mV).
     - ``residue`` bench at every corner: 2.1 to 3.9 mV on the extraction in the run of the README.

Findings on the drawn stage
---------------------------

The converter with the drawn and extracted stage was reviewed from its netlists, testbenches and
post scripts, the data of a clean-clone sign-off run, single-device runs of one switch on the
kit's corner models, Icarus runs of the control and transistor runs of the power-down testbench
with the clock stopped.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The residue testbench changed its input as the first level shift started, while ``res`` was
       held only through the CLS bank. The off input switch couples ``vinp`` to ``resp`` by
       30.5 fF, every step was upward, and a term of 6 to 8 mV per volt of step made most of the
       held-copy figure and the pattern that had been read as the circuit's.
     - Held-copy rows misread, model parameters wrong
     - The generator changes the input only while the input switch is closed, from 50 ns after
       ``samp`` rises to 20 ns before it falls, and refuses to write a deck that does otherwise.
       The coupling is measured rather than cancelled: the zero point runs a third cycle with a
       0.4 V input step at the start of its second level shift, printed as
       ``residue.hold_step_mv_per_v`` for the model.
     - ``tests/residue_deck.test``, with a deck stepped in the level shift that must fail and a
       step declared at the wrong time; ``residue`` bench at every corner and in 30 samples.
   * - G2
     - The CMFB's refresh and amplify switches were standard-Vt 1/0.15 um pairs. At ``ss_cold``
       they conduct 2.2 uS near 0.93 V, and the refresh left the top plates 94 mV from ``vcm``
       after an estimate at r1 = ±0.78 V, which returned to the OTA output before the residue
       was read.
     - First residue at ``ss_cold``, both configurations
     - Low-Vt pairs (NMOS 1/0.15, PMOS 4/0.35 um), alike on both sides and drawn mirrored, at
       least 161 uS at ``ss_cold``, with vbcm and vbnc made stiffer against their kicks. Every other switch near mid-rail was checked by a
       conductance sweep (design notes, CMFB refresh). The reference divider's power-down
       switches were widened as well, because the excursion of ``vcm`` rose once the refresh
       worked.
     - Cut residue run at ``ss_cold`` with the CMFB nodes saved; ``bench/switch_conductance.sp``
       at the four corners (outside CI); ``residue`` and ``stage`` benches at every corner.
   * - G3
     - The crossing runs predated the switch network's last changes, and the residue bench had
       never run at a crossing.
     - Corners unproven at the specification's range ends
     - The crossings were run again on this tree, the residue bench on the extraction included.
     - ``make crossings``, ``doc/crossings.md``.
   * - G4
     - ``pd`` reached the control only through flops clocked by ``clk``. With the clock stopped
       in power-down, a conversion froze, the next start was swallowed and the only ``valid``
       carried the aborted code.
     - Breaks the abort on power-down and the wake row for a hub that stops its clock
     - ``pd`` clears the sequencer, phases, selects, strobes and ``valid`` asynchronously, and the
       clear is released on the second rising edge after ``pd`` and ``rst_n`` are inactive.
     - ``tests/rtl/pd_abort_tb.sv`` with the clock stopped through power-down (one ``valid``,
       code 192); ``wake`` bench, which aborts a conversion at clock 4 with the clock stopped and
       fails a run whose first ``valid`` comes too early.
   * - G5
     - About 4.2 of the 4.48 uA of power-down current at ``ff_hot`` was the running clock
       switching the switch network's clock delay cell and the CMFB phase gates.
     - Power-down row at risk at the next layout pass
     - A NOR gate with ``pd`` stops the clock where it enters the switch network.
     - ``powerdown`` bench, which prints the current with the clock running and stopped; the row
       holds the larger.
   * - G6
     - No document gave the levels of ``vrefp``, ``vrefn``, ``vthp`` and ``vthn``. A
       ground-referred 0.8 V reference takes the DAC's common mode off ``vcm``.
     - Misuse breaks DC codes
     - The README gives them, centred on vdda/2.
     - ``convert`` bench's board.
