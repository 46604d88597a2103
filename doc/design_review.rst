Design review
=============

The plan of the read column was reviewed before design work started, and a
second set of cases was worked through the plan later. Each finding below
names the failing case, its severity, what the design does about it, and the
bench or run that covers it here. Figures quoted elsewhere name their runs.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A bias gated by SAE restarts in every read; the load gate line, VCLAMP
       and the DAC drains cannot settle within the SAE window.
     - serious
     - The reference (4 uA), the quarter-size replica (12 uA), the DAC's own
       reference and its 33 units run continuously. VBP and VCLAMP are held by
       kit MIM capacitors. SAE switches only branch currents: a PMOS switch in
       series with each clamp source, and an NMOS pair on each of the DAC's two
       summed outputs, which passes it to its sense node while SAE is high and
       to VSS while SAE is low.
     - access prints ``vbp_deviation_mv`` and ``vclamp_deviation_mv`` at the
       strobe at every corner; supply includes the continuous current;
       ``dac_gated_current`` holds the DAC's current into the sense nodes with
       SAE low at every corner.
   * - DR2
     - The unselected pair floats during a read, and its half-selected cell
       pulls one bitline down.
     - serious
     - precharge keeps each pair precharged and equalized while its SEL is low,
       through reads and writes.
     - column reads every cell in both states after writes in the other
       column; access takes the larger differential of both pairs.
   * - DR3
     - The triode sinks rise by 1.3 to 1.5 times from cold to hot, so the
       sense node and the load V_DS leave their budgets at ss_hot.
     - serious
     - Headroom is printed at every corner. In the CI sign-off run of commit
       e1cbc82 (schematic) the worst load V_DS at the strobe is 0.28 V and the
       highest sense node 0.24 V, both at ss_hot.
     - access prints ``load_vds_v``, ``clamp_vsg_v`` and ``sense_node_v``,
       taken at the strobe, where the branch currents flow.
   * - DR4
     - A write opens the mux and leaves the data lines low for the next read
       in the other column.
     - serious
     - column_mux opens only while SEL is high and WE is low, and
       sense_frontend precharges and equalizes the data lines from PRE_B and
       EQ_B.
     - column writes in one column and reads the other in the next cycle, with
       the opposite state, in both columns and both states.
   * - DR5
     - A strobe timed from an early SAE shrinks development at fs_cold and
       stretches access at ss_hot.
     - serious
     - SAE and WL rise from the same bench edge. The strobe is SAE delayed by
       an inverter chain inside strongarm_latch.
     - access prints ``sae_wl_skew_ps``, ``settling_ns``, ``development_ns``
       and ``sense_difference_mv`` at every corner.
   * - DR6
     - The first decision after reset is the SR latch's power-up state, and
       the decision polarity was undefined.
     - serious
     - cal_fsm holds TRIM at 10000 in reset, discards the first DECISION, and
       clears the trial bit on DECISION = 1.
     - calibration runs two searches from reset at every corner. The reset
       cycle's own comparison overwrites the SR latch before the first sampled
       edge, so the discarded decision is never the power-up state. The reset
       test of cal_fsm is not built yet and stands in the pending list.
   * - DR7
     - CI would run for hours.
     - serious
     - The offset search starts from the SAR's code and its LSB, and rows that
       share a bench and a corner share runs.
     - The run time of each bench is recorded in the README.
   * - DR8
     - The PMOS mux needs the complement of SEL.
     - minor
     - column_mux has its own WE inverter and a NAND of SEL and the inverted
       WE for each column.
     - column
   * - DR9
     - Reads and calibration used different equalize timing.
     - minor
     - Every bench takes its control waveforms from one cycle definition
       (``measure.stimulus``).
     - calibration and access share that source.
   * - DR10
     - The clamp term of the bitline differential is larger than 1/gm
       suggests, and a narrow PMOS mux saturates at fs_cold.
     - minor
     - The mux pass devices are 5 um wide, sized for a 35 uA cell at fs_cold
       with a 37 mV drop.
     - access prints ``bitline_swing_mv`` at fs_cold.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - What the design does
     - Covered by
   * - 1
     - A bisection confined to a window around the SAR's code reports the
       window edge when the real offset lies outside it.
     - The offset bench's window for the raw offset is 4 uA wide about the
       SAR's estimate, and 16 uA wide when the SAR ends at code 0 or 31. A
       phase whose decisions all read alike prints the window edge as a bound,
       with a note, and must have come within 1/16 uA of that edge; a phase
       with an inconsistent bracket fails the sample.
     - pytest cases of ``measure.threshold`` and of the search plan, and a
       deck in which the controller meets a comparator at -9.3 uA with the
       SAR at code 0.
   * - 2
     - Bias lines held on capacitors drift away during an idle period and
       start empty at power-up.
     - The held-line form is not used. The reference and the replica run
       continuously and SAE gates only the branch currents. RST_N must be
       released no sooner than 1 us after VDD reaches 99% of its level.
     - supply counts the continuous current. startup ramps VDD in 10 us and in
       100 ns at every corner, and the project's own ``bias_startup`` row
       holds the settling of VBP, VCLAMP and the DAC gate line to 1 us. No
       bench reads after an idle period yet, and that case stands in the
       pending list.
   * - 3
     - TRIM can change while a comparison is under way, because the CLK edge
       is not placed within the read cycle.
     - CLK rises at the start of the cycle while SAE is low, 1.5 ns before SAE
       and about 7 ns after DOUT is valid.
     - Every bench uses this timing. The flow's interface delays come with the
       flow, which is not built yet.
   * - 4
     - A matched amplifier has its best code at the reset value, so a search
       that never moves TRIM passes.
     - calibration applies +5 uA and then -5 uA at the data lines in every
       cycle's word-line window, and runs the SAR and the sweep with each.
     - calibration at every corner.
   * - 5
     - A resistor-set reference loses DAC range at ss_cold.
     - The case held: the sweeps never flipped at ss_cold and ss_hot. The DAC
       now has its own threshold-difference reference, whose unit current
       holds over supply, process and temperature. The step is measured from
       the flip points of the two sweeps, and both end currents are
       extrapolated from it.
     - calibration prints ``dac_step_ua``, ``dac_low_ua`` and ``dac_high_ua``
       at every corner, and the project's own ``dac_step`` row holds the step
       to 0.4 to 0.6 uA.

Review of the DAC reference
---------------------------

The DAC's own threshold-difference reference changed the plan, which had no
self-biased loop, so it was reviewed in the same way. The reviewer's runs were
scratch decks of trim_dac at the five corners, the startup bench, 30
fixed-seed MOS mismatch samples at tt and fs_cold, and loop-break DC and AC
runs. They found one operating point, a DC loop gain of 0.13 to 0.17, and a
start-up device that stays off in operation (0.1 nA or less).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Neither supply ramp of the startup bench reaches the zero-current
       state, so the bench passed with the start-up device off. From that
       state the loop alone takes 1.1 us at tt and 23 us at ss_cold.
     - medium
     - startup also starts the DAC reference from zero current at full VDD.
     - the ``bias_startup`` row at every corner, and the planted fault
       ``startup_device_off``, which misses it.
   * - D2
     - The continuous current is about 29 uA at tt (front end 18.7 uA, DAC
       10.3 uA, of which the new loop takes 2 uA), over the plan's 25 uA line.
     - low
     - None. The supply row of 120 uA at tt is the binding limit.
     - supply at tt.
   * - D3
     - Mismatch spreads the DAC step by 5.5% (one sigma) at tt, mostly through
       the four-finger PMOS diode. One sample's step of 0.45 uA leaves a range
       of -7.2 to +6.75 uA.
     - low
     - Not fixed. The ``dac_step`` row runs without mismatch, and the spread
       is printed.
     - the printed row ``dac_gain_mismatch``, 3.8% at tt with the 488-square
       reference and 1.5 um2 units (CI run of commit 33c539f), 3.5% with the
       668-square reference and the drawn DAC extracted (CI run of commit
       c4fa34d), 3.3% with the DAC gated by SAE and a 596-square reference
       (CI run of commit daff6ed).
   * - D4
     - The README still showed the DAC step before the change.
     - low
     - The results table was taken again from the sign-off run after the
       change.
     - README.

Review of the search's half step
--------------------------------

A SAR search that keeps a bit whenever DOUT reads zero ends on the last code
that reads zero, so the offset left after trim lies between zero and one step
on one side (signed mean +0.22 uA at tt in the CI run of commit 551212a). The
trim DAC therefore gets one more unit source, steered to SNB while SAE is high
and CAL_DONE is low, and parked on VSS otherwise. During the search every code
reads half a step lower, so the search ends on the code whose offset after
trim lies within half a step of zero. After calibration the unit takes no
part in a read. This changed the DAC's ports (CAL_DONE is an input of
trim_dac and of the column), so it was reviewed before it was built. No loop
was added.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The half step could point the wrong way, which would double the
       one-sided residual instead of centring it. A unit on SNB reads as a
       negative test current, and the search ends on a code that reads zero,
       so the unit must be on SNB during the search and nowhere after it.
     - serious
     - The search unit is on SNB. The dac_codes bench prints its shift of the
       zero code while CAL_DONE is low (-0.48 to -0.52 steps over 30 mismatch
       samples at tt in the CI run of commit 502e9d8).
     - ``dac_codes.search_shift_lsb``; the printed row
       ``residual_signed_mean`` at tt and ss_hot.
   * - H2
     - A CAL_DONE edge inside an SAE pulse would switch the unit during a
       comparison.
     - low
     - CAL_DONE changes at a rising CLK edge, 1.5 ns before SAE rises. The
       unit's switches follow CAL_DONE alone, and its current reaches SNB only
       through the DAC's SAE gate, so it follows SAE within a cycle and
       CAL_DONE only between cycles.
     - column and calibration at every corner.
   * - H3
     - A bench that sets TRIM itself, with CAL_DONE low, would read with the
       search's half step.
     - low
     - The benches' TRIM selector raises the column's CAL_DONE whenever the
       bench's own code is selected, and benches with no calibration logic
       drive it high.
     - the calibration sweep and the dac_threshold bench, whose step and ends
       are those of the DAC after calibration.
   * - H4
     - The search unit adds 0.3 uA to the supply during calibration only.
     - low
     - None.
     - supply at tt.

Review of the benches
---------------------

The first circuit's netlists, waveforms and benches were read, and its whole
CI was run again on a clean clone. The findings on the benches (R1 to R7), on
margin under mismatch (M1 to M4) and on the CI time (T1) are below. Figures
name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A read whose expected bit equals what DOUT held before its strobe
       cannot fail, so a DOUT stuck at its power-up level passed part of the
       column and weak-cell benches.
     - serious
     - The column sequence writes the checkerboard in two chains whose reads
       alternate in state, so every read after the first expects the
       complement of the read before. The weak-cell run reads a cell holding
       the complement first, and each read must find DOUT at the complement
       when SAE rises.
     - pytest cases in which a DOUT stuck low or high fails both benches' bit
       checks; column and weak_cell at every corner.
   * - R2
     - Several printed figures came from functions with no test of known
       answer.
     - medium
     - Every figure of the column, access, supply, startup, calibration,
       weak-cell and offset benches comes from a function with a case of
       known answer on a synthetic waveform and a case off by a factor of two,
       or with edges or signs swapped, that must fail. The cases found six
       faults in the access, supply and startup post scripts (edges not
       bounded to their read, settling rounded to a time step, a supply
       current of the wrong sign that passed), which are fixed.
     - tests/test_figures.py, test_benches.py, test_calibration.py,
       test_weak_cell.py, test_offset.py.
   * - R3
     - A DAC sweep that never flips printed a clipped step.
     - medium
     - The calibration bench fails with a message that the DAC cannot reach
       that test current.
     - pytest case with a sweep of all zeros and one of all ones.
   * - R4
     - The weak cell was shifted in threshold and mobility only, and read at
       code 16.
     - serious
     - The shift covers the threshold, mobility, width and length terms of the
       kit's mismatch model of sg13_lv_nmos, each 3 sigma in the direction
       that lowers the read current, on the selected cell's access and
       pull-down devices. Each read uses the code of a SAR search at that
       corner. The bench prints the cell's read current with and without the
       shift.
     - weak_cell at every corner. In the CI run of commit f0897d5 the weak cell
       carries 80 to 85% of the nominal cell's current (17.4 against 20.8 uA
       at tt).
   * - R5
     - A command bench passed a run whose ngspice log reported an aborted
       simulation, a time step too small, an initial condition on a missing
       node or a missing vector, or that stopped early.
     - serious
     - Every command deck ends with ``echo end of run``, and
       ``measure.run.check_log`` fails on each of those messages, on an error
       line and on a log without the last line.
     - tests/test_run.py, one recorded fragment a case in tests/cases/.
   * - R6
     - The first comparison after idle time had never been run.
     - medium
     - The column bench calibrates, writes, sets DOUT, idles 1 us with SAE low
       and the clock stopped, then reads a cell that must move DOUT. The
       offset bench measures the first comparison after 1 us of idle time at
       the SAR's code in every sample.
     - column at every corner; the printed row ``idle_first_read_shift``
       (in the CI run of commit f0897d5, -0.22 to +0.22 uA at tt and
       -0.03 to +0.09 uA at ss_hot).
   * - R7
     - The calibration test current, the search length, the bitline load and
       the number of reads were each written in two files.
     - low
     - The test currents and calibration length are defined once in
       ``measure.stimulus`` and written into each bench's stimulus, the
       bitline load once in ``measure.loads``, and the reads are counted from
       the sequence.
     - pytest cases of the stimulus.
   * - M1
     - The signed raw offset has a sigma of 3.1 uA at tt (64 samples), so a
       few percent of amplifiers cannot be trimmed. The CI run of commit
       f0897d5 gives 3.2 uA at tt and 1.2 uA at ss_hot, with one tt sample at
       each end code.
     - serious
     - Scratch runs with mismatch on one device group at a time found the
       latch's share 2.5 times larger at tt, through the kit's absolute
       length term on the 0.13 um devices and a sink transimpedance half that
       of ss_hot. The latch input pair is now 32 um by 0.26 um, the sinks
       1.02 um and the load reference 680 squares. A pair of 24 um missed the
       row at 1.64 uA (CI run of commit d4c60a4).
     - the project's own row ``raw_offset_sigma`` (1.6 uA over 30 samples at
       tt and ss_hot): 1.52 and 0.85 uA in the CI run of commit 551212a,
       1.43 uA over the 64 tt samples. With the two-pair strobe chain and the
       drawn front end and latch extracted, 1.27 and 0.76 uA in the CI run of
       commit 33c539f, with the drawn DAC extracted as well, 1.20 and
       0.79 uA in the CI run of commit c4fa34d, and with the DAC gated by
       SAE, 1.38 and 0.82 uA in the CI run of commit daff6ed.
   * - M2
     - The DAC step and ends come from the flip points of two sweeps, not from
       currents.
     - medium
     - The dac_threshold bench finds the data-line current that flips DOUT at
       codes 0, 16 and 31 to 0.01 uA. It found a step of 0.41 uA at tt, where
       the DAC delivers 0.51 uA at the sense nodes, and the DAC's reference
       resistor went from 560 to 488 squares. The step at the data lines
       depends on the DAC's own parasitics: 0.500 uA with the drawn DAC
       extracted (ends -8.36 and +7.15 uA, CI run of commit 502e9d8) and
       0.450 uA with its schematic (ends -7.43 and +6.52 uA, CI run of commit
       33c539f). With the DAC steered from the code and a 668-square
       reference, the extracted DAC gave 0.503 uA, with ends of -8.13 and
       +7.45 uA (CI run of commit c4fa34d). With the DAC gated by SAE and a
       596-square reference, it gives 0.497 uA, with ends of -8.08 and
       +7.33 uA (CI run of commit daff6ed).
     - the project's own rows ``dac_current_step``, ``dac_low_end`` and
       ``dac_high_end`` at tt; ``dac_step`` (0.4 to 0.6 uA at every corner)
       stays.
   * - M3
     - No bench prints the DAC step under mismatch.
     - medium
     - The dac_codes bench sweeps every code of the DAC alone by DC, also over
       30 mismatch samples at tt. It found step errors of up to 1.06 LSB with
       the drawn DAC's units of 0.15 um by 1.1 um, which are now 0.45 um by
       3.3 um.
     - the printed rows ``dac_gain_mismatch`` (3.3% sigma/mean of the step,
       CI run of commit daff6ed), ``dac_low_end_mismatch`` (-8.2 to
       -7.1 uA) and ``dac_high_end_mismatch`` (+6.7 to +7.6 uA).
   * - M4
     - The residual after trim is one-sided, because the SAR search always
       ends on one side of zero.
     - low
     - A search unit puts half a step on SNB while CAL_DONE is low (the review
       of the search's half step, above).
     - the printed row ``residual_signed_mean``: +0.05 uA at tt and -0.06 uA
       at ss_hot, against +0.22 and +0.20 uA before, and a residual of at most
       0.44 uA over the 64 tt samples (CI run of commit 33c539f). With the
       DAC steered from the code and extracted, +0.02 and -0.02 uA, and at
       most 0.31 uA (CI run of commit c4fa34d). With the DAC gated by SAE,
       +0.03 and -0.01 uA, and at most 0.56 uA (CI run of commit daff6ed).
   * - T1
     - CI took 52 to 68 minutes on 8 cores (397 core-minutes), so a 2-core
       machine would not finish within CI's 120 minutes.
     - serious
     - The offset bench calibrates in one ngspice run and measures every
       threshold in a second run without XSPICE, the calibration sweep runs
       without the logic, the column sequence has no idle cycles apart from
       the idle period that it tests, and the simulator runs at reltol 1e-3
       (3e-4 in the calibration decks, trtol 2 in the offset search).
     - README, run times. The CI run of commit 551212a took 19.1 minutes on
       8 cores and 140 CPU-minutes (f0897d5, with other work on the machine,
       24 minutes and 160), close to the budget before any extracted block is
       in. With the front end and the latch extracted, the CI run of commit
       361577a took 30.8 minutes and 224 CPU-minutes, over the budget, because
       the extracted blocks hold about three times their schematics' devices.
       With the DAC steered from the code and drawn, the CI run of commit
       c4fa34d took 22.6 minutes and 155 CPU-minutes, with its benches'
       spans adding up to 166 core-minutes, and ``make column`` took 4.6
       minutes on a fresh clone of that commit. With the model, logic, flow
       and noise benches added, the CI run of commit 33bc133 took 24.9
       minutes and 168 CPU-minutes, with its benches' spans adding up to 166
       core-minutes. The CI run of commit daff6ed, with the DAC gated by SAE,
       took 38.2 minutes and 262 CPU-minutes, over the budget, on a machine
       that ran the same bench of the earlier commit about a quarter slower,
       and the CI run of commit a539186, with the same circuits and benches,
       took 45.3 minutes and 312 CPU-minutes (README, run times). A 2-core
       machine at that speed would not finish within CI's 120 minutes.

Review of steering from the code
--------------------------------

With the drawn trim_dac extracted in the column, the steering NANDs' gate
edges at SAE reached the sense nodes through wiring that does not scale with
the bit weight, and the search ended one LSB from the sweep's best (the DAC's
failure in the design notes on failures). The units are therefore steered
from the code alone, held through the whole cycle, so no steering gate moves
with SAE. The steered currents meet on two summed lines, out_a on the SN side
and out_b on the SNB side, and SAE switches both lines at once through one
NMOS pair each (DR1): to the sense node while SAE is high, to VSS while it is
low. The search unit joins out_b while CAL_DONE is low and VSS after
calibration. This changed the plan, which has SAE switch each unit's steering,
so it was reviewed before it was built. No loop was added.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The DAC's current reaches the sense nodes from the SAE edge, as a
       read's does, instead of having settled in the sinks by then, so each
       code moves the flip point less.
     - serious
     - The reference resistor is 596 squares, set on the drawn DAC extracted
       in the column.
     - ``dac_current_step``, ``dac_low_end`` and ``dac_high_end`` at tt,
       ``dac_step`` at every corner.
   * - S2
     - The SAR changes TRIM at the rising CLK edge, 1.5 ns before SAE, and
       the summed lines then carry the new code's currents to VSS. A line
       still settling when SAE rises would make each decision depend on the
       code before.
     - medium
     - None.
     - ``calibration_code`` and ``calibration_cycles`` at every corner, and
       the column's reads after calibration.
   * - S3
     - The gate edges of the pass and dump switches reach SN and SNB at every
       SAE edge.
     - low
     - One pair of gates serves every code and both sides are drawn alike, so
       the edges meet SN and SNB alike; a difference between the sides is a
       fixed offset, which the trim takes out with the rest.
     - ``calibration_code`` at every corner; the offset rows at tt and
       ss_hot.
   * - S4
     - The search unit is on out_b for the whole search, not only while SAE
       is high.
     - low
     - None. With SAE low it flows to VSS with the rest of the DAC.
     - ``dac_codes.search_shift_lsb``.
   * - S5
     - Unequal wires on SN and SNB add to the amplifier's offset.
     - low
     - Each pair of wires between blocks is routed to the longer length.
     - pytest case of the wire lengths.
   * - S6
     - With SAE low the DAC drove 6.8 uA into SN and SNB at tt, against the
       supply row's gating by the sense enable.
     - medium
     - The SAE gate on the summed lines (DR1).
     - ``dac_gated_current`` at every corner.
