Records
=======

The records show what the real-number model of the column does over ranges
that are too long for CI: a calibration at every offset that the trim DAC can
cancel, the DAC's transfer, and the trim yield over many drawn offsets. They
run at the five locked corners from records/records.toml, whose corners are
copies of the locked ones, and CI does not run them. At each corner the bench
(benches/records.py) first repeats the model bench's block runs (the latch,
the front end, the DAC's DC sweep, the flip search and the cell's operating
points) through the drawn blocks' extracted netlists, and then runs
read_column_model with cal_fsm in one Icarus run. The drawn DAC's own bench
(dac_codes) runs beside them at the same corners.

The Icarus testbench first drives TRIM itself with CAL_DONE high and finds,
at every code, the front end's offset (``offset_ua``) at which DOUT flips, by
bisection to below 1e-7 uA. That offset is what the code cancels, referred to the
data lines. The testbench then sets an offset, resets cal_fsm and lets it
search, once for each offset of the record. A search's code is judged against
the code whose flip offset lies nearest. The residual is the test current that
flips DOUT at the search's code, signed as in the offset bench. Codes whose
residuals differ by less than 1% of a step are taken as equally good, because
half of the sweep's offsets lie halfway between two codes.

Every figure below comes from one run of
``make -o build/venv/.installed records SIGNOFF_FLAGS="-j 2"`` on commit
ad4643b, on 2026-12-26, which ended SIGNOFF PASS. Commit ad4643b differs
from commit daff6ed, which gated the DAC by SAE, in comments only. The yield
record's sigmas from the CI run of commit daff6ed (Trim yield) were set in
benches/records.py before the run and are committed with these records. It
took 9.1 minutes on 2 cores and 17.3 CPU-minutes, the build included. At each
corner the block runs took 41 to 66 s of CPU, 28 to 45 s of it in the flip
search, the Icarus run of the calibration sweep 3.2 to 3.7 s, and that of the
trim yield 150 s (ss_hot) and 182 s (tt). Each target (``make
records-sweep``, ``records-dac``, ``records-yield``) runs one record alone.

Model parameters
----------------

The block runs gave the same parameters in each of the records at a corner
(commit ad4643b, ``make records``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - sf_cold
     - fs_cold
   * - I_CELL_UA
     - 20.94
     - 14.06
     - 11.03
     - 16.02
     - 31.74
   * - T_SETTLE_NS
     - 0.059
     - 0.100
     - 0.121
     - 0.074
     - 0.033
   * - TAU_SN_NS
     - 0.529
     - 0.486
     - 1.037
     - 0.470
     - 0.389
   * - R_T_KOHM
     - 3.69
     - 3.44
     - 7.38
     - 3.35
     - 2.50
   * - K_DAC
     - 1.039
     - 1.020
     - 0.965
     - 1.039
     - 1.076
   * - I_OFFSET_UA
     - 0.927
     - 0.602
     - 0.502
     - 0.458
     - 1.075
   * - DAC_STEP_UA
     - 0.4749
     - 0.4737
     - 0.4650
     - 0.4587
     - 0.5144
   * - T_STROBE_NS
     - 0.715
     - 0.957
     - 1.144
     - 0.807
     - 0.553
   * - T_0_NS
     - 0.490
     - 0.763
     - 0.785
     - 0.559
     - 0.416
   * - TAU_REGEN_NS
     - 0.0421
     - 0.1003
     - 0.0788
     - 0.0611
     - 0.0339
   * - V_REF_MV
     - 1200
     - 1080
     - 1080
     - 1080
     - 1320
   * - OFFSET_MV
     - -4.10
     - -4.30
     - -4.02
     - -3.57
     - -4.26

Calibration over the DAC's reach
--------------------------------

The sweep record sets the offset at every half step of the DAC at the data
lines, from two steps beyond what code 0 cancels to two steps beyond what
code 31 cancels, 71 offsets a corner, and runs one search from reset at each.
Every search ended on a best code, and within the DAC's ends the residual
never exceeded half a step. Beyond the ends the search stops on code 0 or 31,
which is the best code there, and the residual grows by a step for each step
of offset. The figures are from commit ad4643b, ``make records`` (bench
sweep).

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at the data lines
     - Worst code error (1 LSB)
     - Worst residual within the ends (2 uA)
     - Worst residual, two steps beyond
   * - tt
     - 0.493 uA
     - 0
     - 0.247 uA (0.50 step)
     - 0.987 uA
   * - ss_cold
     - 0.483 uA
     - 0
     - 0.242 uA (0.50 step)
     - 0.966 uA
   * - ss_hot
     - 0.449 uA
     - 0
     - 0.224 uA (0.50 step)
     - 0.897 uA
   * - sf_cold
     - 0.476 uA
     - 0
     - 0.238 uA (0.50 step)
     - 0.953 uA
   * - fs_cold
     - 0.553 uA
     - 0
     - 0.277 uA (0.50 step)
     - 1.107 uA

The DAC's transfer
------------------

The model's DAC gives every code (code - 16) times its step, half a step less
while CAL_DONE is low, and zero while SAE is low. Its step is the drawn DAC's
end-point step from the model bench's DC sweep with SAE high and the sense
nodes at their strobe level. At the sense nodes the model and the drawn DAC's
own bench (SAE high, outputs held at 0.2 V) agree within 0.06 nA a step. The
drawn DAC's step error and distance from its end-point line stay below
0.0006 LSB at every corner, and its search unit shifts the transfer by 0.4997
to 0.4999 of a step, against the model's 0.5. The figures are from commit
ad4643b, ``make records`` (benches dac_transfer and dac_codes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model step
     - Model ends (codes 0 and 31 against 16)
     - Drawn DAC step
     - Drawn DAC ends
     - Drawn DAC DNL (0.5 LSB)
     - Drawn DAC INL
   * - tt
     - 0.4749 uA
     - -7.60 and +7.12 uA
     - 0.4749 uA
     - -7.60 and +7.12 uA
     - 0.00020 LSB
     - 0.00019 LSB
   * - ss_cold
     - 0.4737 uA
     - -7.58 and +7.11 uA
     - 0.4736 uA
     - -7.58 and +7.10 uA
     - 0.00054 LSB
     - 0.00051 LSB
   * - ss_hot
     - 0.4650 uA
     - -7.44 and +6.98 uA
     - 0.4651 uA
     - -7.44 and +6.98 uA
     - 0.00034 LSB
     - 0.00032 LSB
   * - sf_cold
     - 0.4587 uA
     - -7.34 and +6.88 uA
     - 0.4586 uA
     - -7.34 and +6.88 uA
     - 0.00018 LSB
     - 0.00017 LSB
   * - fs_cold
     - 0.5144 uA
     - -8.23 and +7.72 uA
     - 0.5144 uA
     - -8.23 and +7.72 uA
     - 0.00028 LSB
     - 0.00025 LSB

.. image:: records/dac_transfer.png
   :alt: DAC current at the sense nodes against the trim code at the five corners, the model's lines over the drawn DAC's codes

The plot is written by scripts/plot_records.py from the run's folders
(``make records`` on commit ad4643b). The fs_cold line reaches -8.23 uA at
code 0, just below the plot's frame.

Referred to the data lines, where the calibration works, the model's DAC is
its sense-node transfer times K_DAC, because the front end weighs the DAC's
current by K_DAC against a read's. The flip offsets of every code give that
transfer directly (bench dac_transfer), and it lies within 2e-7 of a step of
its end-point line.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at the data lines
     - Ends at the data lines
     - dac_threshold's step
   * - tt
     - 0.4933 uA
     - -7.89 and +7.40 uA
     - 0.4972 uA
   * - ss_cold
     - 0.4832 uA
     - -7.73 and +7.25 uA
     - 0.4836 uA
   * - ss_hot
     - 0.4485 uA
     - -7.18 and +6.73 uA
     - 0.4543 uA
   * - sf_cold
     - 0.4764 uA
     - -7.62 and +7.15 uA
     - 0.4735 uA
   * - fs_cold
     - 0.5534 uA
     - -8.86 and +8.30 uA
     - 0.5527 uA

K_DAC is chosen so that the model's step at the data lines is the end-point
step of the test currents that flip DOUT at codes 0, 16 and 31 on the drawn
blocks. A read's current and the DAC's both start at the SAE edge, but they
reach the sense nodes by different paths, and the latch goes on integrating
the sense nodes after its strobe, so the weight is taken from flips with the
latch deciding. K_DAC comes out at 0.96 to 1.08, against 1.09 to 1.19 in the
records of commit 576e815, before the gate.

The model bench's block runs find the flips by a search of four comparisons a
code, on the deck of the dac_threshold bench (the amplifier, DAC and latch on
the mux, the test current drawn from DL or DLB). The searches start at the
flips of an ideal DAC with the swept step and a K_DAC of 1.15. At every corner
that start puts more than 0.5 uA between codes, so each window widens with the
swept step, and the final brackets are 0.26 to 0.30 uA wide. Each flip is
therefore known to 0.15 uA and the step to 0.01 uA. K_DAC can only take 1.15
plus or minus a whole number of times 0.0185, which is why tt and sf_cold
share 1.039. Every flip lay at least 0.67 uA inside its window (code 0 at
ss_hot).

The last column holds the step of the dac_threshold bench itself, which
searches the same flips to 0.01 uA (``signoff sim signoff/read_column.toml
dac_threshold --corner ss_cold,ss_hot,sf_cold,fs_cold -j 2`` on commit
ad4643b, whose blocks and bench are those of daff6ed). That run took 2.7
minutes on 2 cores and 5.1 CPU-minutes, 69 to 79 s of CPU for each corner's
search. The configuration judges dac_threshold's step and ends at tt alone,
where the specification gives them as typical values. At the four corners of
this run signoff judged them against the same limits and gave no sign-off,
because the step lies outside its limits (0.48 to 0.52 uA) at ss_hot, sf_cold
and fs_cold and the ends lie outside theirs at ss_hot and fs_cold. The tt
figure is that of the CI run of commit daff6ed, 0.4972 uA with ends of -8.08
and +7.33 uA, and dac_threshold was not run again at tt for these records.
The model's step lies within 1.3% of dac_threshold's at every corner.

Before commit 182e33c, K_DAC was taken at the strobe instant from the front
end's run, against the difference that a full read gives there, and the
model's step at the data lines came out 25% above dac_threshold's at tt
(0.627 uA in the records of commit bd209c3). A front-end run at tt with test currents of
+-1, +-2 and +-4 uA (a script outside the benches, on commit 1fcaeae) gave
2.68 to 2.71 mV at the strobe for each uA, against 2.58 mV for each uA of a
full read, so the compression at a full read's current accounts for 5% alone.
The rest came from the latch, which goes on integrating the sense nodes for a
few hundred ps after its strobe, while a read's difference still grew and the
DAC's, steered from the code alone then, had settled. In the same run the
difference between codes 0 and 31 was that of 31 times 0.503 uA of test
current, scaled from the +-2 uA cycles, about 1.07 ns after SAE, which is
0.35 ns after the strobe. The flips are therefore taken with the latch
deciding, as in the column.

I_OFFSET_UA puts the model's flip at code 16 on the search's. The latch's
offset (-4.10 mV at tt) is referred through the model's own difference at its
strobe (2.62 kOhm at tt) and not through the latch's longer integration, so
I_OFFSET_UA also carries the difference between the two. It is 0.93 uA at tt,
where the front end alone gave +0.06 uA at the strobe (0.16 mV at code 16 in
the front end's run of the dac_transfer record at tt, read from its waveforms
by a script outside the benches).

A flip also depends on the comparisons before it, which a memoryless model
cannot follow. At ss_cold, ss_hot and sf_cold the search's flip at code 16 lies
within 0.06 uA of dac_threshold's. At fs_cold the search read one at
+1.39 uA after a zero at +1.09 uA, where dac_threshold read zero at +1.50 uA
and again at +1.59 uA, so the model's flip there lies 0.37 uA below
dac_threshold's (+1.24 against +1.61 uA). At tt, in the model bench of the CI
run of commit daff6ed, the search's flip at code 16 lies 0.03 uA below
dac_threshold's (+0.64 against +0.67 uA).

Trim yield
----------

The yield record draws 10000 raw offsets (fixed seed) from a normal
distribution about the model's own raw offset at the corner, with the sigma
that the 30 mismatch samples of the offset bench gave in the CI run of commit
daff6ed: 1.378 uA at tt and 0.823 uA at ss_hot. Those are the only corners
with mismatch samples, so the record runs at those two. Each draw is set as
the front end's offset and calibrated from reset by cal_fsm on the model. The
figures are from commit ad4643b, ``make records`` (bench trim_yield).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean and sigma of the draws
     - Residual within 2 uA
     - Residual within 1 uA
     - Raw offset beyond the DAC's ends
     - Worst residual
   * - tt
     - +0.65 uA, 1.376 uA
     - 100.00%
     - 100.00%
     - 0.00%
     - 0.247 uA
   * - ss_hot
     - +0.38 uA, 0.822 uA
     - 100.00%
     - 100.00%
     - 0.00%
     - 0.224 uA

Every draw lay within the model's ends at the data lines, the nearest of
which was 4.9 sigma from the mean at tt (+7.40 uA) and 7.7 sigma at ss_hot
(+6.73 uA), so every residual was within half a step. The model's DAC has
neither step error nor mismatch, so the yield counts the amplifier's offset
alone. The drawn DAC's step spread by 3.5% (sigma over mean) over mismatch at
tt in the CI run of commit c4fa34d, before the gate, and no mismatch run of
the gated DAC was read for these records.
