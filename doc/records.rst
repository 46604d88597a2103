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
d518530, on 2026-12-26, which ended SIGNOFF PASS. It took 6.1 minutes on
2 cores and 12.2 CPU-minutes, the build included. At each corner the block runs
took 33 to 39 s of CPU, 22 to 27 s of it in the flip search, the Icarus run of
the calibration sweep 3.0 to 3.8 s, and that of the trim yield 131 s (ss_hot)
and 133 s (tt). Each target (``make records-sweep``, ``records-dac``,
``records-yield``) runs one record alone.

Model parameters
----------------

The block runs gave the same parameters in each of the records at a corner
(commit d518530, ``make records``).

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
     - 0.063
     - 0.106
     - 0.129
     - 0.080
     - 0.037
   * - TAU_SN_NS
     - 0.519
     - 0.473
     - 1.010
     - 0.458
     - 0.384
   * - R_T_KOHM
     - 3.68
     - 3.43
     - 7.36
     - 3.34
     - 2.49
   * - K_DAC
     - 1.188
     - 1.093
     - 1.169
     - 1.150
     - 1.150
   * - I_OFFSET_UA
     - 1.187
     - 0.852
     - 0.487
     - 0.729
     - 1.004
   * - DAC_STEP_UA
     - 0.4259
     - 0.4250
     - 0.4186
     - 0.4111
     - 0.4606
   * - T_STROBE_NS
     - 0.715
     - 0.957
     - 1.144
     - 0.807
     - 0.553
   * - T_0_NS
     - 0.488
     - 0.761
     - 0.784
     - 0.558
     - 0.412
   * - TAU_REGEN_NS
     - 0.0419
     - 0.1001
     - 0.0784
     - 0.0608
     - 0.0344
   * - V_REF_MV
     - 1200
     - 1080
     - 1080
     - 1080
     - 1320
   * - OFFSET_MV
     - -4.11
     - -4.23
     - -4.02
     - -3.59
     - -3.99

Calibration over the DAC's reach
--------------------------------

The sweep record sets the offset at every half step of the DAC at the data
lines, from two steps beyond what code 0 cancels to two steps beyond what
code 31 cancels, 71 offsets a corner, and runs one search from reset at each.
Every search ended on a best code, and within the DAC's ends the residual
never exceeded half a step. Beyond the ends the search stops on code 0 or 31,
which is the best code there, and the residual grows by a step for each step
of offset. The figures are from commit d518530, ``make records`` (bench
sweep).

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at the data lines
     - Worst code error (1 LSB)
     - Worst residual within the ends (2 uA)
     - Worst residual, two steps beyond
   * - tt
     - 0.506 uA
     - 0
     - 0.253 uA (0.50 step)
     - 1.012 uA
   * - ss_cold
     - 0.465 uA
     - 0
     - 0.232 uA (0.50 step)
     - 0.929 uA
   * - ss_hot
     - 0.489 uA
     - 0
     - 0.245 uA (0.50 step)
     - 0.979 uA
   * - sf_cold
     - 0.473 uA
     - 0
     - 0.236 uA (0.50 step)
     - 0.946 uA
   * - fs_cold
     - 0.530 uA
     - 0
     - 0.265 uA (0.50 step)
     - 1.059 uA

The DAC's transfer
------------------

The model's DAC gives every code (code - 16) times its step, and half a step
less while CAL_DONE is low. Its step is the drawn DAC's end-point step from
the model bench's DC sweep with the sense nodes at their strobe level, so at
the sense nodes the model and the drawn DAC's own bench (outputs held at
0.2 V) agree within 0.05 nA a step. The drawn DAC's step error and distance from
its end-point line stay below 0.0006 LSB at every corner, and its search unit
shifts the transfer by 0.4997 to 0.4999 of a step, against the model's 0.5.
The figures are from commit d518530, ``make records`` (benches dac_transfer
and dac_codes).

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
     - 0.4259 uA
     - -6.81 and +6.39 uA
     - 0.4259 uA
     - -6.81 and +6.39 uA
     - 0.00019 LSB
     - 0.00019 LSB
   * - ss_cold
     - 0.4250 uA
     - -6.80 and +6.37 uA
     - 0.4249 uA
     - -6.80 and +6.37 uA
     - 0.00054 LSB
     - 0.00051 LSB
   * - ss_hot
     - 0.4186 uA
     - -6.70 and +6.28 uA
     - 0.4186 uA
     - -6.70 and +6.28 uA
     - 0.00033 LSB
     - 0.00031 LSB
   * - sf_cold
     - 0.4111 uA
     - -6.58 and +6.17 uA
     - 0.4111 uA
     - -6.58 and +6.17 uA
     - 0.00017 LSB
     - 0.00016 LSB
   * - fs_cold
     - 0.4606 uA
     - -7.37 and +6.91 uA
     - 0.4606 uA
     - -7.37 and +6.91 uA
     - 0.00027 LSB
     - 0.00025 LSB

.. image:: records/dac_transfer.png
   :alt: DAC current at the sense nodes against the trim code at the five corners, the model's lines over the drawn DAC's codes

The plot is written by scripts/plot_records.py from the run's folders
(``make records`` on commit d518530).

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
     - 0.506 uA
     - -8.09 and +7.59 uA
     - 0.503 uA
   * - ss_cold
     - 0.465 uA
     - -7.43 and +6.97 uA
     - 0.470 uA
   * - ss_hot
     - 0.489 uA
     - -7.83 and +7.34 uA
     - 0.485 uA
   * - sf_cold
     - 0.473 uA
     - -7.56 and +7.09 uA
     - 0.472 uA
   * - fs_cold
     - 0.530 uA
     - -8.48 and +7.95 uA
     - 0.530 uA

K_DAC is chosen so that the model's step at the data lines is the end-point
step of the test currents that flip DOUT at codes 0, 16 and 31 on the drawn
blocks. The model bench's block runs find them by a search of four
comparisons a code, on the deck of the dac_threshold bench (the amplifier, DAC
and latch on the mux, the test current drawn from DL or DLB). The searches
start at the flips of an ideal DAC with the swept step and a K_DAC of 1.15,
and their final brackets are 0.25 uA wide (0.26 uA at fs_cold), so each flip
is known to 0.13 uA and the step to 0.009 uA. Where the brackets of both ends
fall alike, the step comes out at exactly 1.15 times the swept step, as at
sf_cold and fs_cold. The last column holds the step of the dac_threshold bench
itself, which searches the same flips to 0.01 uA (``signoff sim
signoff/read_column.toml dac_threshold`` at each corner on commit 1fcaeae,
whose blocks and bench are those of d518530). At tt it repeats the CI run of
commit c4fa34d, 0.503 uA with ends of -8.13 and +7.45 uA. The model's step
lies within 1.2% of dac_threshold's at every corner.

Before commit f256521, K_DAC was taken at the strobe instant from the front
end's run, against the difference that a full read gives there, and the
model's step at the data lines came out 25% above dac_threshold's at tt
(0.627 uA on commit c3cc4ea). A front-end run at tt with test currents of
+-1, +-2 and +-4 uA (a script outside the benches, on commit 1fcaeae) gave
2.68 to 2.71 mV at the strobe for each uA, against 2.58 mV for each uA of a
full read, so the compression at a full read's current accounts for 5% alone.
The rest comes from the latch, which goes on integrating the sense nodes for a
few hundred ps after its strobe, while a read's difference still grows and the
DAC's has settled. In the same run the difference between codes 0 and 31 was
that of 31 times 0.503 uA of test current, scaled from the +-2 uA cycles, about
1.07 ns after SAE, which is 0.35 ns after the strobe. The flips are therefore
taken with the latch deciding, as in the column.

I_OFFSET_UA puts the model's flip at code 16 on the search's. The latch's
offset (-4.11 mV at tt) is referred through the model's own difference at its
strobe (2.63 kOhm at tt) and not through the latch's longer integration, so
I_OFFSET_UA also carries the difference between the two, and it is 1.19 uA at
tt where the front end alone gave 0.16 uA at the strobe. A flip also depends
on the decisions before it, which a memoryless model cannot follow. At ss_hot
the search read zero at code 16 and +0.25 uA after a zero, where dac_threshold
read one at +0.05 uA after a one, so the model's flip there lies 0.33 uA above
dac_threshold's (+0.375 against +0.044 uA).

Trim yield
----------

The yield record draws 10000 raw offsets (fixed seed) from a normal
distribution about the model's own raw offset at the corner, with the sigma
that the 30 mismatch samples of the offset bench gave in the CI run of commit
c4fa34d: 1.20 uA at tt and 0.79 uA at ss_hot. Those are the only corners with
mismatch samples, so the record runs at those two. Each draw is set as the
front end's offset and calibrated from reset by cal_fsm on the model. The
figures are from commit d518530, ``make records`` (bench trim_yield).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean and sigma of the draws
     - Residual within 2 uA
     - Residual within 1 uA
     - Raw offset beyond the DAC's ends
     - Worst residual
   * - tt
     - +0.39 uA, 1.198 uA
     - 100.00%
     - 100.00%
     - 0.00%
     - 0.253 uA
   * - ss_hot
     - +0.38 uA, 0.789 uA
     - 100.00%
     - 100.00%
     - 0.00%
     - 0.245 uA

Every draw lay within the model's ends at the data lines, the nearest of
which was 6.0 sigma from the mean at tt (+7.59 uA) and 8.8 sigma at ss_hot
(+7.34 uA), so every residual was within half a step. The model's DAC has
neither step error nor mismatch, while the drawn DAC's step spreads by 3.5%
(sigma over mean) over mismatch at tt (CI run of commit c4fa34d), so the yield
counts the amplifier's offset alone.
