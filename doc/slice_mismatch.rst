Slice under mismatch
====================

The slice bench runs the whole 2 x 16 slice with its sequencer through one
frame of the 16-row step pattern and counts the wrong edge bits of rows 1 to 15
of the target column. In CI it runs without mismatch. We also run it under the
kit's MOS mismatch models (``mos_tt_mismatch``) at typical, over a few fixed
seeds, outside CI because each seed is a full 320 us transient of about 9
minutes.

The pattern keeps every pixel at least 40 mV (in each difference) from the
decision contour and every difference outside 80 to 160 mV, so a seed that
moves the threshold by less than that margin must give no wrong bit. With a
threshold sigma near 7 mV a wrong bit in a few seeds would point to a fault
rather than to the spread.

Running it
----------

``make slice_mismatch`` runs ``signoff sim crossings/slice_mismatch.toml slice
--corner tt --samples 3 -j 2``, two seeds at a time, and writes the output to
``build/slice_mismatch/results.txt``. ``SEEDS=N`` sets another count. The
configuration holds a single row, ``pattern_mismatch``, which asks for no wrong
bit in any seed. Each seed's wrong rows are in its ``post.log``.

Results
-------

One run with three seeds on commit f837f2e: the bump column simulated from
its extraction, the pixel loads on a static VBN with WORD keeping two rows on,
and the slice bench's 50 ns step limit.

.. list-table::
   :header-rows: 1

   * - Seed
     - Wrong bits
     - Wrong rows
     - Slice power
   * - 1
     - 0
     - none
     - 22.2 uW
   * - 2
     - 0
     - none
     - 21.5 uW
   * - 3
     - 0
     - none
     - 21.9 uW

No seed missed a bit, so there is no miss to list. The power is about 1.5 uW
above the earlier run's because two rows of followers are now on at every
moment and progdiff's output branch carries 1 uA.

The earlier run, on the schematic bump column with the slice's 25 ns step
limit, gave no wrong bit either (18.8, 20.1 and 20.2 uW).

Tolerance bench at ss_cold and ff_hot
-------------------------------------

CI runs the tolerance bench (slice_tol) at tt alone, as its row asks. It reads
the 15 judged pixels of the step pattern in the column at the slice deck's own
tolerances and ten times tighter. We ran it once at the other two corners on
commit f837f2e, with ``signoff sim signoff/sawgrass.toml slice_tol --corner C``:
at ss_cold and at ff_hot no decision moved, and no read was wrong at either
tolerance (moved_bits 0, wrong_bits 0 and 0).
