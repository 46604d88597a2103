Crossings
=========

`make crossings` runs the start-up, calibration, access and weak-cell benches
of the column and the three drawn blocks' own row benches once at each of the
corners below, from crossings/crossings.toml, with the same limits as the
locked rows and the blocks' own rows. The front end, the DAC and the latch are
simulated extracted, as in the column's own configuration. The run recorded
here was made on commit 6fdafb3 on 2026-12-26, and its benches ran for 6.9
minutes on 8 cores.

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
     - 0.54 us
     - 0.56 us
     - 0.52 us
     - 0.47 us
     - 0.52 us
   * - access time (2.5 ns)
     - 1.42 ns
     - 1.09 ns
     - 1.74 ns
     - 1.29 ns
     - 2.23 ns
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
     - 0
     - 0
     - 0
     - 0
     - 0
   * - DAC step from the sweeps (0.4 to 0.6 uA)
     - 0.37 uA, missed
     - 0.45 uA
     - 0.48 uA
     - 0.53 uA
     - 0.56 uA
   * - front end, sense-node difference (15 mV)
     - 30.7 mV
     - 16.4 mV
     - 38.0 mV
     - 19.9 mV
     - 42.9 mV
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
sweeps at ff_hot, 0.37 uA against 0.4 uA. The DAC alone gives 0.38 uA a code
there (its own bench, outputs held at 0.2 V), against 0.41 to 0.46 uA at the
locked corners in the CI run of commit c4fa34d, because the reference current
of the threshold-difference loop falls at fast, hot and low supply. At the
locked corners the sweeps' step is 7 to 19% larger than the DAC's own, and at
ff_hot it is 3% smaller. The case stands in signoff/pending with its figure.
The run of commit 1b2329f, with the DAC's steering timed by SAE, gave no
calibration value at ff_hot and fs_cold_high_r, where the DAC's range at the
data lines did not reach the test current, and a step of 0.63 uA at
ss_hot_low_rc. Steering from the code alone mended those three cases.
