isobit-sense read column for SG13G2
===================================

The read column is one 16-cell 6T SRAM column pair with precharge, equalize
and a 2:1 PMOS column mux, read by a clamped-bitline current sense amplifier.
PMOS common-gate clamps, biased from a quarter-size replica, hold both data
lines at one level and pass the cell current into triode NMOS sinks, and a
PMOS-input StrongARM latch resolves the difference of the two sense nodes. A
5-bit offset-binary current DAC across the sense nodes (code 16 is zero,
0.5 uA a step referred to the data lines) cancels the amplifier's offset. Its
code is found by a SAR search in the calibration logic (cal_fsm) once after
power-up, with the word lines off. The IP runs from 1.08 to 1.32 V and from
-20 to 100 C on the kit's sg13_lv devices.

The sense front end, the trim DAC and the latch are drawn, and every figure
marked extracted comes from their extracted layouts in a column whose cells,
precharge, write drivers and mux are schematics with estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - WL[15:0]
     - input
     - word lines, active high
   * - PRE_B, EQ_B
     - input
     - precharge and equalize of the selected pair and the data lines,
       active low
   * - SEL[1:0]
     - input
     - column select, one-hot; an unselected pair stays precharged
   * - WE, DIN
     - input
     - write enable and write data
   * - SAE
     - input
     - sense enable; switches the clamp branches and the trim DAC's outputs,
       and fires the latch's strobe
   * - TRIM[4:0]
     - input
     - trim code, offset binary, 16 is zero
   * - CAL_DONE
     - input
     - from cal_fsm; while it is low the DAC adds half a step toward SNB
   * - DOUT
     - output
     - read data, one when the cell holds one on its BL side; held until the
       next strobe

.. list-table::
   :header-rows: 1

   * - cal_fsm port
     - Direction
     - Function
   * - CLK
     - input
     - 100 MHz
   * - RST_N
     - input
     - power-up reset, active low; the search starts when it is released
   * - DECISION
     - input
     - DOUT of the column
   * - TRIM[4:0]
     - output
     - 10000 in reset, trial codes during the search, the final code after it
   * - CAL_DONE
     - output
     - low in reset, high once the code is final

Read cycle
----------

A cycle is 10 ns. Times are from the cycle start at the macro's pins.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - CLK rises; cal_fsm samples DOUT and updates TRIM
     - 0 ns
   * - PRE_B and EQ_B rise
     - 1.0 ns
   * - SAE and WL rise together (a write raises WE and WL, and SAE stays low)
     - 1.5 ns
   * - DOUT valid, worst corner
     - before 4.0 ns
   * - SAE, WL and WE fall
     - 4.5 ns
   * - PRE_B and EQ_B fall, CLK falls
     - 5.0 ns

CLK must rise while SAE is low, so that TRIM settles before the comparison
starts. DOUT holds until the next strobe.

Calibration
-----------

RST_N is released no sooner than 1 us after VDD reaches 99% of its level, so
that the bias lines and the DAC reference have settled, and away from a
rising CLK edge, because cal_fsm has no reset synchronizer. Each calibration
comparison is a read cycle with every word line low and column 0 selected.
cal_fsm discards the first DECISION after reset, because DOUT then holds the
SR latch's power-up state, and clears the trial bit when DECISION is one.
While CAL_DONE is low the DAC puts half a step on SNB, so the search ends on
the code nearest balance. The code is final after six clock edges and is held
until the next reset.

Results
-------

Every row of the specification and each of the project's own rows, at the
five corners of the specification: tt (1.20 V, 27 C), ss_cold (1.08 V,
-20 C), ss_hot (1.08 V, 100 C), sf_cold (1.08 V, -20 C) and fs_cold (1.32 V,
-20 C), from the CI run of commit daff6ed (``signoff run`` on each
configuration in signoff/). A row that runs at fewer corners is blank
elsewhere. Rows with mismatch samples give the worst sample, or the range of
the samples where the row bounds both sides or none, and the sigma and mean
rows give their statistic. The View column says which view made the figure:
extracted (the drawn front end, DAC and latch extracted, the rest of the
column schematic), model (the real-number model), RTL (cal_fsm in Icarus) or
routed (cal_fsm after the ORFS flow). Stretch rows gate nothing.

.. include:: datasheet/results.rst

Access
------

The access time runs from WL at 50% to DOUT at 50%. The waveforms below are
the slowest read of the access bench at tt and at ss_hot, from the same run.

.. image:: datasheet/access_tt.png

.. image:: datasheet/access_ss_hot.png

Offset and trim
---------------

The offset is given as the differential current at the data lines that flips
DOUT. Over the mismatch samples (64 at tt, 30 at ss_hot) the signed offset
before trim and the residual after trim are shown below, from the same run.
The search's half step centres the residual on zero.

.. image:: datasheet/offset.png

The DAC's current at the sense nodes against its code, at the five corners,
is below (the DAC alone, its outputs held at 0.2 V).

.. image:: datasheet/trim_dac.png

Noise
-----

ngspice's devices are silent in a transient run and it has no periodic noise
analysis, so the comparator's input-referred noise is an estimate from
``.noise`` at the operating point just before the strobe, integrated from
1 kHz to 2 GHz and referred to a data-line current through the settled
transimpedance: 150 nA rms at tt and 102 nA rms at ss_hot (the noise
bench in the same run). The estimate leaves out the latch's own noise during
its decision. The bench and its choices are described in the design note on
comparator noise.

Model
-----

model/ holds a real-number SystemVerilog model of the column (read_column_model,
with the column's ports less the supplies) and of each block, which drops
into a macro's testbench with cal_fsm. The model bench takes its parameters
at each corner from block runs on the extracted blocks and compares the
model's access time with a transistor run of its own. Its figures in the same
run:

.. include:: datasheet/model.rst

Calibration logic
-----------------

cal_fsm passes the reset test with DECISION unknown, and its self-checking
testbench on the model (searches across and beyond the DAC's range, against
the model's exhaustive best, and resets during a search). The ORFS flow for
sg13g2_stdcell routes it at 100 MHz with the slack given in the results table,
at the kit's slow and fast Liberty corners with a 5% derate.

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching
   * - sense_frontend
     - 3157 um2
     - loads, clamps and sinks each in one interdigitated, common-centroid row
       with their replica devices and dummies
   * - strongarm_latch
     - 774 um2
     - input pair in two rows of ABBA fingers with dummies; cross-coupled
       pairs mirrored
   * - trim_dac
     - 2128 um2
     - units interleaved so that every bit shares the array's centroid, with
       dummies at both ends

.. image:: layout/sense_frontend.png

.. image:: layout/strongarm_latch.png

.. image:: layout/trim_dac.png
