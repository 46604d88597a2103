Comparator noise
================

The comparator's noise is the noise of the sense-node difference at the
strobe, referred to a current drawn from a data line, the unit in which the
offset rows are given. ngspice's devices are silent in a transient run and it
has no periodic noise analysis, so the figure is an estimate from ``.noise``
at a fixed operating point and not a measurement of the clocked circuit.

Bench
-----

benches/noise.sp holds the front end, the trim DAC and the latch on the column
mux and both precharge blocks, with the bench's bitline and wire estimates, as
the front end's own bench does. It runs in the column's configuration, so the
three drawn blocks are simulated from their extracted netlists. Kit buffers
hold the pins as in a balanced read just before the strobe. Precharge and
equalize are off, SAE is high at the front end, column 0 is selected, TRIM is
16 with CAL_DONE high, and no cell current flows. The latch's own SAE input is
held low, so that the latch stays in reset and loads the sense nodes with its
input pair as it does until the strobe. With SAE high at DC the latch would
decide and its input pair would no longer be that load.

The deck writes the operating point, the magnitude of SN less SNB for a unit
AC current drawn from DLB, and the output noise density of SN less SNB, each
from 1 kHz to 10 GHz. The post-processing (``python3 benches/post.py noise``)
integrates the noise power from 1 kHz to 2 GHz and divides the result by the
transimpedance at 1 kHz.

The upper end of the band is 1/(2T) for a development time T of 0.25 ns, the
budget at tt in Read column architecture, section Budgets. In the CI run of
commit daff6ed the access bench develops for 0.30 ns at tt and 0.66 ns at
ss_hot, so the band is wider than a read's at both corners and the estimate
errs high. The front end's own pole lies well inside the band, which makes the
upper end a minor choice (2.5 GHz would add 1.6%). Noise slower than 1 kHz
moves the offset over more than 100,000 reads at 100 MHz, and acts as a drift
of the trimmed offset rather than as noise of one decision. The part up to
1 MHz is printed on its own.

Results
-------

``make noise`` on commit ad4643b on 2026-12-26 (``signoff sim
signoff/read_column.toml noise --corner tt,ss_hot --out build/noise``), about
5 s for both corners. The CI run of commit daff6ed, whose circuits are the
same, printed the same noise_na.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - output noise of SN less SNB, 1 kHz to 2 GHz
     - 563 uV rms
     - 760 uV rms
   * - transimpedance from DLB at 1 kHz
     - 3.76 kOhm
     - 7.45 kOhm
   * - transimpedance -3 dB frequency
     - 331 MHz
     - 179 MHz
   * - input-referred noise (noise_na)
     - 150 nA rms
     - 102 nA rms
   * - of which from 1 kHz to 1 MHz
     - 17 nA rms
     - 14 nA rms
   * - SN and SNB at the operating point
     - 0.175 V
     - 0.236 V

The estimate is half of the 0.3 uA budget of Read column architecture (section
Budgets) at tt and 34% of it at ss_hot, where the transimpedance doubles and
the output noise rises by 35%. It is also below the residual offset after
trim, which reaches 0.44 uA over the 30 tt samples in the CI run of commit
daff6ed. The stretch row
comparator_noise prints the figure in CI at both corners and gates nothing.

A run of the same deck on the schematics at tt (``--schematic``) on commit
7d80443, before the DAC was gated by SAE, with one point a summary in its
noise analysis so that ngspice lists every device, put 46% of the output noise
power in the two PMOS loads, 26% in the triode
sinks, 12% in the clamps and 11% in the DAC. The branch switches, the mux and
the latch in reset add 4% together.

Limits of the estimate
----------------------

The operating point is the settled one. At the strobe the sense nodes have not
settled, and they sit higher than here (0.21 V at tt in the access bench of
the CI run of commit daff6ed). The signal of a read has not settled either. In
the front end's own bench of the same run, 9 uA gives 24.0 mV at the strobe at
tt and 41.4 mV at ss_hot, 71% and 62% of the settled transimpedance above. Referred
through the signal at the strobe, the estimate becomes about 0.21 uA at tt and
0.17 uA at ss_hot. That is an upper bound, because the noise at the strobe has
not reached its settled level either.

The latch's own noise during its decision is not included. Its input pair only
conducts after the strobe, at a bias that moves through the decision, and no
operating point of ``.noise`` stands for it.
