Crossings
=========

`make crossings` runs the start-up, calibration, access and weak-cell benches
of the column and the three drawn blocks' own row benches once at each of the
corners below, from crossings/crossings.toml, with the same limits as the
locked rows and the blocks' own rows. The front end, the DAC and the latch are
simulated extracted, as in the column's own configuration. The run recorded
here was made on commit ad4643b on 2026-12-26 (``signoff run
crossings/crossings.toml -j 6``, the make target's command on six cores), and it took
13.6 minutes on 6 cores and 76 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ff_hot
     - ff
     - 1.08 V
     - 100 C
     - typical
   * - fs_cold_high_r
     - fs
     - 1.32 V
     - -20 C
     - resistors wcs
   * - sf_hot
     - sf
     - 1.08 V
     - 100 C
     - typical
   * - ss_cold_high_vdd
     - ss
     - 1.32 V
     - -20 C
     - typical
   * - ss_hot_low_rc
     - ss
     - 1.08 V
     - 100 C
     - resistors and capacitors bcs

Results
-------

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ff_hot
     - fs_cold_high_r
     - sf_hot
     - ss_cold_high_vdd
     - ss_hot_low_rc
   * - bias start-up (1 us)
     - 0.51 us
     - 0.52 us
     - 0.49 us
     - 0.44 us
     - 0.50 us
   * - access time (2.5 ns)
     - 1.42 ns
     - 1.09 ns
     - 1.74 ns
     - 1.29 ns
     - 2.24 ns
   * - bitline differential (200 mV)
     - 48 mV
     - 104 mV
     - 35 mV
     - 69 mV
     - 35 mV
   * - weak cell bit errors (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - calibration cycles (20)
     - 6
     - 6
     - 6
     - 6
     - 6
   * - calibration code error (1 LSB)
     - 1
     - 0
     - 0
     - 0
     - 0
   * - DAC step from the sweeps (0.4 to 0.6 uA)
     - 0.38 uA, missed
     - 0.45 uA
     - 0.48 uA
     - 0.56 uA
     - 0.50 uA
   * - front end, sense-node difference (15 mV)
     - 31.0 mV
     - 16.3 mV
     - 38.1 mV
     - 19.9 mV
     - 42.8 mV
   * - latch, SAE to DOUT for 30 mV (2.4 ns)
     - 1.42 ns
     - 1.10 ns
     - 1.73 ns
     - 1.31 ns
     - 2.23 ns
   * - DAC step error (0.5 LSB)
     - 0.0000 LSB
     - 0.0003 LSB
     - 0.0001 LSB
     - 0.0003 LSB
     - 0.0003 LSB

Every row holds at every crossing except the DAC step from the calibration
sweeps at ff_hot, 0.385 uA against 0.4 uA. The DAC alone gives 0.422 uA a code
there (its own bench, outputs held at 0.2 V), against 0.459 to 0.514 uA at the
locked corners in the CI run of commit daff6ed, because the reference current
of the threshold-difference loop falls at fast, hot and low supply. At the
locked corners the sweeps' step lies within -2 and +5% of the DAC's own, and
at ff_hot it is 9% smaller. The sweeps' step is 10 uA over the number of codes
between the two flip points, so 0.385 uA is 26 codes and 0.4 uA needs 25. The
case stands in signoff/pending with its figure. At ff_hot the SAR code also
lies one LSB from the sweep's best, which the row allows. Before the DAC was
gated by SAE (``make crossings`` on commit 6fdafb3) the step there was
0.370 uA and the code error 0.

The run of commit 1b2329f, with the DAC's steering timed by SAE, gave no
calibration value at ff_hot and fs_cold_high_r, where the DAC's range at the
data lines did not reach the test current, and a step of 0.63 uA at
ss_hot_low_rc. Steering from the code alone mended those three cases, and the
gate on the summed outputs keeps the steering as it is.
