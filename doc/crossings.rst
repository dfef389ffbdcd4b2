Crossing corners
================

CI judges the slice at three corners: tt, ss_cold (ss devices, 1.08 V,
-40 C, worst-case resistors and capacitors) and ff_hot (ff devices, 1.32 V,
85 C, best-case passives). The specification's ranges also allow corners
where process, supply, temperature and passives cross, and we run each block's
shortest bench once at each of them, outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot_1v08
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

ss_cold is the project's own slow and cold corner and is run again here so
that the table is complete. The benches are the shortest of each block:

- stability, the loop of progdiff (phase margin and DC loop gain),
- startup, biasgen with progdiff from a 1 us and a 1 ms supply ramp,
- decision, the column with its pixels, row driver, bump column and
  comparator.

Running it
----------

``make crossings`` writes ``crossings/crossings.limits.toml`` from the
project's limits with ``crossings/limits.py``, so the rows are exactly the
project's and only the corners differ. The project's tt stays in that file,
because several rows are held at typical alone, but the target does not run
it. The target then runs ``signoff sim crossings/crossings.toml BENCH
--corner NAME`` for each bench and corner, two at a time, and writes every
output to ``build/crossings/results.txt``. The configuration sits outside
``signoff/``, so CI does not run it.

Results
-------

One run of ``make crossings`` on commit f837f2e: the bump column simulated
from its extraction, the other blocks from their schematics, the pixel loads
on a static VBN with WORD keeping two rows on, and progdiff's output branch
at 1 uA. Every row was met.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Limit
     - Met
   * - stability
     - ss_cold
     - 80.7 deg, loop gain 61.2 dB
     - at least 60 deg
     - yes
   * - stability
     - ff_hot_1v08
     - 76.2 deg, loop gain 53.0 dB
     - at least 60 deg
     - yes
   * - stability
     - ss_cold_bcs
     - 78.0 deg, loop gain 59.7 dB
     - at least 60 deg
     - yes
   * - stability
     - ff_hot_wcs
     - 78.8 deg, loop gain 60.6 dB
     - at least 60 deg
     - yes
   * - startup
     - ss_cold
     - 9.70 us
     - at most 20 us
     - yes
   * - startup
     - ff_hot_1v08
     - 6.90 us
     - at most 20 us
     - yes
   * - startup
     - ss_cold_bcs
     - 8.09 us
     - at most 20 us
     - yes
   * - startup
     - ff_hot_wcs
     - 8.69 us
     - at most 20 us
     - yes
   * - decision
     - ss_cold
     - 601 ns
     - at most 2000 ns
     - yes
   * - decision
     - ff_hot_1v08
     - 500 ns
     - at most 2000 ns
     - yes
   * - decision
     - ss_cold_bcs
     - 601 ns
     - at most 2000 ns
     - yes
   * - decision
     - ff_hot_wcs
     - 500 ns
     - at most 2000 ns
     - yes

The loop gain stays above the 50 dB design target at every crossing. It is
lowest with fast devices at 85 C and 1.08 V, 53.0 dB, 4 dB less than before
the output branch of progdiff was halved in resistance. The decision bench
also printed a preamp gain of 10.5 to 14.7 and a preamp tail drain-source
voltage of 419 to 891 mV.

The previous run, on the schematic bump column before the array work, met
every row as well (stability 75.3 to 80.2 deg, startup 5.91 to 8.66 us,
decision 500 to 601 ns).
