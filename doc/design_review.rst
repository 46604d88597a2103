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
       reference (about 2 uA) and the 32 DAC units (8 uA) run continuously. VBP and VCLAMP are held by kit MIM
       capacitors. SAE switches only branch currents: a PMOS switch in series
       with each clamp source, and the DAC steering, which sends every unit to
       VSS while SAE is low.
     - access prints ``vbp_deviation_mv`` and ``vclamp_deviation_mv`` at the
       strobe at every corner; supply includes the continuous current.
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
     - Not fixed. The ``dac_step`` row runs without mismatch.
     - stands in the pending list.
   * - D4
     - The README still showed the DAC step before the change.
     - low
     - The results table was taken again from the sign-off run after the
       change.
     - README.
