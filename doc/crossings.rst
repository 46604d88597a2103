Crossings
=========

`make crossings` runs the start-up, calibration, access and weak-cell benches
of the column and the three drawn blocks' own row benches once at each of the
corners below, from crossings/crossings.toml, with the same limits as the
locked rows and the blocks' own rows. The front end and the latch are
simulated extracted, and the DAC from its schematic, as in the column's own
configuration. The run recorded here was made on commit 1b2329f on
2026-12-26, from a configuration then named crossings/read_column.toml, whose
lock check failed on that name alone (it is now crossings/crossings.toml).
Its benches ran for 8.2 minutes on 8 cores.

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
     - 0.47 us
     - 0.47 us
     - 0.45 us
     - 0.41 us
     - 0.46 us
   * - access time (2.5 ns)
     - 1.41 ns
     - 1.08 ns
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
     - no value
     - no value
     - 6
     - 6
     - 6
   * - calibration code error (1 LSB)
     - no value
     - no value
     - 0
     - 0
     - 0
   * - DAC step from the sweeps (0.4 to 0.6 uA)
     - no value
     - no value
     - 0.42 uA
     - 0.53 uA
     - 0.63 uA, missed
   * - front end, sense-node difference (15 mV)
     - 31.5 mV
     - 16.4 mV
     - 38.4 mV
     - 19.8 mV
     - 42.9 mV
   * - latch, SAE to DOUT for 30 mV (2.4 ns)
     - 1.42 ns
     - 1.10 ns
     - 1.73 ns
     - 1.31 ns
     - 2.23 ns
   * - DAC step error (0.5 LSB)
     - 0.0004 LSB
     - 0.0013 LSB
     - 0.0002 LSB
     - 0.0014 LSB
     - 0.0011 LSB

The calibration bench gave no value at two corners. At ff_hot every code of
the sweep at +5 uA reads one, and at fs_cold_high_r every code of the sweep at
-5 uA reads zero, so at those corners the DAC's range at the data lines does
not reach the calibration bench's test current with the amplifier's own
offset added. The DAC's step at the data lines falls to 0.42 uA at sf_hot and
rises to 0.63 uA at ss_hot_low_rc, a spread that the locked corners do not
show (0.45 to 0.56 uA). The DAC's effect at the data lines depends on the
time between its SAE-timed steering and the strobe, which the design failure
"Drawn DAC unsettled the search in the column" describes. These three cases
stand in signoff/pending with their figures, until the DAC steers from the
code alone.
