Records
=======

The records show what the real-number model of the column does over ranges
that are too long for CI: a calibration at every offset that the trim DAC can
cancel, the DAC's transfer, and the trim yield over many drawn offsets. They
run at the five locked corners from records/records.toml, whose corners are
copies of the locked ones, and CI does not run them. At each corner the bench
(benches/records.py) first repeats the model bench's block runs (the latch,
the front end, the DAC's DC sweep and the cell's operating points) through the
drawn blocks' extracted netlists, and then runs read_column_model with cal_fsm
in one Icarus run. The drawn DAC's own bench (dac_codes) runs beside them at
the same corners.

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
c3cc4ea, on 2026-12-26, which ended SIGNOFF PASS. It took 3.8 minutes on
2 cores and 7.6 CPU-minutes, the build included. At each corner the block runs
took 14 to 17 s of CPU, the Icarus run of the calibration sweep 2.3 to 3.2 s,
and that of the trim yield 114 s (ss_hot) and 118 s (tt). Each target
(``make records-sweep``, ``records-dac``, ``records-yield``) runs one record
alone.

Model parameters
----------------

The block runs gave the same parameters in each of the three records at a
corner (commit c3cc4ea, ``make records``).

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
     - 1.471
     - 1.354
     - 1.395
     - 1.404
     - 1.490
   * - I_OFFSET_UA
     - 0.159
     - 0.062
     - 0.135
     - 0.092
     - 0.159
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
of offset. The figures are from commit c3cc4ea, ``make records`` (bench
sweep).

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at the data lines
     - Worst code error (1 LSB)
     - Worst residual within the ends (2 uA)
     - Worst residual, two steps beyond
   * - tt
     - 0.627 uA
     - 0
     - 0.313 uA (0.50 step)
     - 1.253 uA
   * - ss_cold
     - 0.576 uA
     - 0
     - 0.288 uA (0.50 step)
     - 1.151 uA
   * - ss_hot
     - 0.584 uA
     - 0
     - 0.292 uA (0.50 step)
     - 1.168 uA
   * - sf_cold
     - 0.577 uA
     - 0
     - 0.289 uA (0.50 step)
     - 1.154 uA
   * - fs_cold
     - 0.686 uA
     - 0
     - 0.343 uA (0.50 step)
     - 1.373 uA

The DAC's transfer
------------------

The model's DAC gives every code (code - 16) times its step, and half a step
less while CAL_DONE is low. Its step is the drawn DAC's end-point step from
the model bench's DC sweep with the sense nodes at their strobe level, so at
the sense nodes the model and the drawn DAC's own bench (outputs held at
0.2 V) agree within 0.05 nA a step. The drawn DAC's step error and distance from
its end-point line stay below 0.0006 LSB at every corner, and its search unit
shifts the transfer by 0.4998 to 0.4999 of a step, against the model's 0.5.
The figures are from commit c3cc4ea, ``make records`` (benches dac_transfer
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
(``make records`` on commit c3cc4ea).

Referred to the data lines, where the calibration works, the model's DAC is
its sense-node transfer times K_DAC, because the front end weighs the DAC's
current by K_DAC against a read's. The flip offsets of every code give that
transfer directly (bench dac_transfer), and it lies within 1e-7 of a step of
its end-point line.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at the data lines
     - Ends at the data lines
   * - tt
     - 0.627 uA
     - -10.02 and +9.40 uA
   * - ss_cold
     - 0.576 uA
     - -9.21 and +8.63 uA
   * - ss_hot
     - 0.584 uA
     - -9.34 and +8.76 uA
   * - sf_cold
     - 0.577 uA
     - -9.23 and +8.66 uA
   * - fs_cold
     - 0.686 uA
     - -10.98 and +10.30 uA

These disagree with the transistors. At tt the dac_threshold bench, which
flips DOUT with a test current at the data lines, gave a step of 0.503 uA and
ends of -8.13 and +7.45 uA (CI run of commit c4fa34d), so the model's step at
the data lines is 25% too large. K_DAC is taken at the strobe from the front
end's run at codes 0, 16 and 31, against the difference that a full read
gives there, while the dac_threshold bench balances the DAC against a test
current of a few uA. Whether the front end's gain falls at a full read's
current, which would raise K_DAC, was not checked. Every residual and end of
the model in uA carries the error, and the model's step at the data lines lies
outside the 0.4 to 0.6 uA of the dac_step row at tt and fs_cold. That row
judges the transistors, not the model, so no limit is missed, but the model's
residuals in uA cannot stand for the column's until its step at the data lines
agrees with dac_threshold's.

Trim yield
----------

The yield record draws 10000 raw offsets (fixed seed) from a normal
distribution about the model's own raw offset at the corner, with the sigma
that the 30 mismatch samples of the offset bench gave in the CI run of commit
c4fa34d: 1.20 uA at tt and 0.79 uA at ss_hot. Those are the only corners with
mismatch samples, so the record runs at those two. Each draw is set as the
front end's offset and calibrated from reset by cal_fsm on the model. The
figures are from commit c3cc4ea, ``make records`` (bench trim_yield).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean and sigma of the draws
     - Residual within 2 uA
     - Residual within 1 uA
     - Raw offset beyond the DAC's ends
     - Worst residual
   * - tt
     - +1.41 uA, 1.198 uA
     - 100.00%
     - 100.00%
     - 0.00%
     - 0.313 uA
   * - ss_hot
     - +0.73 uA, 0.789 uA
     - 100.00%
     - 100.00%
     - 0.00%
     - 0.292 uA

Every draw lay within the model's ends at the data lines, the nearest of
which was 6.7 sigma from the mean at tt (+9.40 uA) and 10.2 sigma at ss_hot
(+8.76 uA), so every residual was within half a step. The model's DAC has
neither step error nor mismatch, while the drawn DAC's step spreads by 3.5%
(sigma over mean) over mismatch at tt (CI run of commit c4fa34d), so the yield
counts the amplifier's offset alone.
