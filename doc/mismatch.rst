Threshold under mismatch
========================

The sigma bench reads the target column (sign pp, T darker than U and L) under
the kit's MOS mismatch models, one seed a run, with the extracted bump column
and the other blocks as schematics. Each seed prints two figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``thr_mv``
     - clocked threshold, from reads timed as the sequencer times them
   * - ``dc_pp_mv``
     - DC crossing of the preamp output, latch in reset

CI judges ``thr_mv`` over 40 seeds at tt (the specification's sigma row). The
difference between the two figures of one seed is the comparator's clocked
share: the latch's own offset seen through the preamp, and any part of the
read that has not settled by the clock. Because the clocked search confirms
the DC crossing with reads 3 mV either side of it, a seed whose reads agree
prints the DC crossing itself, and one whose reads disagree lands 4.5 mV or
more away from it.

A seed is a sequence of draws taken in netlist order (row drivers, pixels,
bump column, comparator, biasgen, progdiff). Resizing a device keeps every
draw, so two runs of the same seeds before and after a resize are paired. A
device added to or removed from a block moves the draws of every block after
it, and such runs are two independent samples.

Latch offset at ff_hot
----------------------

Forty seeds at ff_hot gave a clocked sigma of 7.67 mV against 6.22 mV for the
DC crossing, and 18 seeds read 4.5 or 7.5 mV from their own DC crossing in
both directions (6 above, 12 below). At tt and ss_cold the preamp's gain is
12.25 and 14.7, at ff_hot 10.5, at the edge of the plan's target of 10.

We ran the comparator alone under the same mismatch models at ff_hot, seeds 1
to 40, with decks kept outside the project. BL and BLR were loaded with DC
currents of 115 and 230 nA, so that BL sits at its level in the column
(1.114 V), and VBN was held at the column's 101.6 mV. EQ opened 0.4 us into
the run and the clock rose 1.3 us later with a 5 ns edge through 2 kohm, as in
the column benches. Each seed gave the DC crossing and the preamp's gain from
a sweep of the BL current, and the clocked crossing from 14 bisected reads. A
second deck drove the latch alone from sources through 1 kohm at the preamp's
output level (1.12 V) and bisected its input difference. Setting ``mm_ok=0``
on every device outside one group gave that group's share.

.. list-table::
   :header-rows: 1

   * - Quantity (ff_hot, 40 seeds, sigma)
     - Before
     - After
   * - preamp offset, DC crossing on BL - BLR
     - 1.13 mV
     - 1.13 mV
   * - preamp gain (mean)
     - 10.36
     - 10.36
   * - latch offset at the preamp output, in the comparator
     - 20.2 mV
     - 4.5 mV
   * - latch offset, latch alone through 1 kohm
     - 13.3 mV
     - 4.2 mV
   * - clocked less DC crossing on BL - BLR
     - 1.97 mV
     - 0.45 mV

The latch's offset divided by the preamp's gain is 1.95 mV on BL - BLR, and
the comparator alone read 1.97 mV between its clocked and DC crossings. In the
column at ff_hot, BL - BLR moves 0.495 mV for each mV of difference at the
crossing (mean of the 40 seeds' sweeps), so 1.97 mV on the bitline is 4.0 mV
of threshold. The column's own runs give 4.5 mV, the square root of
7.67^2 - 6.22^2, because the clocked search moves every seed whose reads
disagree with the DC crossing out to 4.5 mV or more.

The latch's offset in the comparator is the preamp output just before the
clock at the clocked crossing. The shares by device group, in the comparator
and in the latch alone (the latch alone has no preamp), were:

.. list-table::
   :header-rows: 1

   * - Group
     - Size before
     - Before
     - Size after
     - After
   * - precharge PMOS (four)
     - 1u x 0.13u
     - 18.7, 14.6 mV
     - 1u x 0.5u
     - 2.0, 1.7 mV
   * - cross-coupled NMOS
     - 2u x 0.13u
     - 11.4, 10.1 mV
     - 4u x 0.5u
     - 2.2, 1.9 mV
   * - latch inputs
     - 4u x 1u
     - 4.1, 3.6 mV
     - 4u x 1u
     - 3.7, 3.2 mV
   * - cross-coupled PMOS
     - 2u x 0.13u
     - 0.8, 1.3 mV
     - 2u x 0.13u
     - 1.6, 1.3 mV
   * - latch tail
     - 4u x 0.13u
     - 0.5, 0.7 mV
     - 4u x 0.13u
     -
   * - hold stage
     - minimum
     - 0.1, 1.5 mV
     - minimum
     -
   * - preamp, its clocked share
     - unchanged
     - 0.9 mV
     - unchanged
     -

The precharge devices were the largest term, which is not what their size
suggests. They still conduct while the rising clock turns the tail on, and the
mismatch of their current enters the integration on fn and fp. With their
mismatch alone, the latch's offset was 3.2 mV for a 0.1 ns clock edge, 14.6 mV
for the benches' 5 ns edge through 2 kohm and 19.9 mV for a 20 ns edge.

The fix lengthens the precharge PMOS to 0.5 um and makes the cross-coupled
NMOS pair 4u x 0.5u. The preamp is unchanged, so its static current, its
gain and the DC crossings stay where they were (every seed's DC crossing moved
by 0.01 mV or less). The latch carries no static current. Its larger gates
add about 60 fF switched once a read, a few nW.

.. list-table::
   :header-rows: 1

   * - Figure (sigma bench, ff_hot, seeds 1 to 40)
     - Before
     - After
   * - clocked threshold, mean and sigma
     - 119.38 mV, 7.67 mV
     - 120.05 mV, 6.22 mV
   * - clocked sigma, 95% interval
     - 6.28 to 9.85 mV
     - 5.09 to 7.99 mV
   * - clocked mean - 3 sigma to mean + 3 sigma
     - 96.4 to 142.4 mV
     - 101.4 to 138.7 mV
   * - DC crossing, mean and sigma
     - 120.05 mV, 6.22 mV
     - 120.05 mV, 6.22 mV
   * - seeds 4.5 mV or more from their DC crossing
     - 18 (6 above, 12 below)
     - 0
   * - CPU time
     - 40.1 min
     - 28.0 min

Both runs were ``signoff sim signoff/sawgrass.toml sigma --corner ff_hot
--samples 40 -j 2`` on a clone of commit 1957dd4, whose pixel is the 3T pixel
with a row-biased load (its title line reads "3T pixel: hard reset, source
follower, row-biased load"). The second run differs from the first only in
ip/comparator.sp.

The other comparator figures, before and after, on the same clone:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
     - Limit
   * - decision time
     - tt
     - 500.3 ns
     - 500.3 ns
     - 2000 ns
   * - decision time
     - ss_cold
     - 700.9 ns
     - 700.9 ns
     - 2000 ns
   * - decision time
     - ff_hot
     - 500.1 ns
     - 500.0 ns (see below)
     - 2000 ns
   * - preamp gain, tail drain-source voltage
     - tt, ss_cold, ff_hot
     - 12.25, 14.68, 10.46; 658, 430, 876 mV
     - unchanged
     -
   * - threshold, 4 signs at 4 points
     - tt
     - 118.9 to 119.8 mV
     - 118.9 to 119.8 mV
     - 90 to 150 mV
   * - threshold, 4 signs at 4 points
     - ff_hot
     - 118.38 to 119.77 mV
     - 118.38 to 119.77 mV
     - 90 to 150 mV

The clocked and DC thresholds agreed at every point of both threshold runs.
At ff_hot the resized latch resolves 0.04 ns before the clock reaches half the
supply (0.09 ns after it before the change), and the decision bench looks for
the latch's fall only after that instant, so it printed no decision time. With
the fall looked for from the clock's 10% point, a change made in that clone
only, the same bench gave 500.0 ns. The bench's resolution measure must accept a fall before
the clock's midpoint for this row to print.

Resizing for the pixel pitch
----------------------------

To fit the unit into 20 x 16 um the mirror diodes went from 4u x 2u to 4u x 1u
and the correlators from 2u x 2u to 2u x 1u each, half their gate area, with
every other size kept. Before drawing, the sigma bench ran seeds 1 to 40 at tt
on the schematic column twice, on two clones of commit 23c7aa4 whose
signoff/sawgrass.toml had the column's layout key taken out: once as it was
and once with only those six devices resized in ip/bump.sp. A resize keeps
every draw, so the two runs are paired.

.. list-table::
   :header-rows: 1

   * - Figure (tt, seeds 1 to 40, schematic column)
     - 8 um^2 diodes, 4 um^2 correlators
     - 4 um^2 diodes, 2 um^2 correlators
   * - clocked threshold, mean
     - 122.06 mV
     - 122.11 mV
   * - clocked threshold, sigma
     - 7.23 mV
     - 7.63 mV
   * - sigma of the seeds' differences
     -
     - 0.91 mV

The two runs' seeds correlate at 0.994: after the resize the diodes and
correlators carry about 6 mV^2 more of a variance of 58 mV^2, and the rest of
the spread comes from the other devices. The schematic column's mean stands
about 2 mV above the extracted column's (119.77 mV in the campaign below);
the comparison of the two sizes rests on the schematic alone.

Campaign
--------

The specification's sigma row rests on 40 seeds, whose sigma has a 95%
interval of about -18% to +28%. The campaign runs the sigma bench over 200
seeds at tt and 40 seeds at ss_cold and at ff_hot on the extracted column,
outside CI. Resizing for matching is judged against its 200-seed figure.

``make mismatch`` builds the layout, then runs ``signoff sim
signoff/sawgrass.toml sigma --corner C --samples N -j J --out
build/mismatch/C`` for each corner in turn, with J from ``MISMATCH_JOBS``
(2 unless set), and writes each run's output to
``build/mismatch/C.txt``, its CPU time to ``build/mismatch/C.time`` and the
netlists it read (commit, changed files, checksums and the head of the pixel)
to ``build/mismatch/source.txt``. ``MISMATCH_CORNERS`` and
``MISMATCH_SEEDS_tt``, ``MISMATCH_SEEDS_ss_cold`` and
``MISMATCH_SEEDS_ff_hot`` set a shorter run. A corner whose run fails does not
stop the others.

``crossings/mismatch.py`` then reads every seed's ``thr_mv`` and ``dc_pp_mv``
from its ``command.log`` and writes ``build/mismatch/summary.txt``. For each
corner and each of the two figures it gives the seeds, the mean, the sigma
with its 95% chi-square interval, and mean - 3 sigma and mean + 3 sigma
against the threshold row's 90 to 150 mV, which it reads from the locked
limits. It lists each seed whose clocked threshold lies 4.5 mV or more from
its DC crossing with the direction, and the widest one. A seed that printed
no figure, printed one twice or printed one that is not a finite number is
listed with its reason and counted as a failure, and the script then exits
with 1. From the smoke run below, 200 seeds at tt will take about 85 minutes
at -j 2 and 165 CPU minutes.

Results
-------

One run of ``make mismatch MISMATCH_JOBS=5`` on a clone of commit ec9b861, the
bump unit redrawn at the pixel pitch (20 x 15.41 um) with its mirror diodes
and correlators at half their former gate area and its keep-alives on VBK.
Its source record shows no change under ip/ against that commit, and the
layout it extracted has the same shapes as the one in the tree since (a
layer-by-layer XOR found none). The bump column is the extracted layout and
the other blocks are schematics. The runs used the benches' solver settings
before the iteration limit of 'Operating points at ss_cold on the redrawn
column' (doc/design_failures.rst); every seed converged and printed both
figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seeds
     - Figure
     - Mean
     - Sigma (95%)
     - Mean - 3 sigma to mean + 3 sigma
     - Seeds 4.5 mV from DC
   * - tt
     - 200
     - clocked, DC
     - 119.93 mV
     - 7.55 mV (6.88 to 8.38 mV)
     - 97.3 to 142.6 mV
     - 0
   * - ss_cold
     - 40
     - clocked, DC
     - 121.02 mV
     - 8.71 mV (7.14 to 11.19 mV)
     - 94.9 to 147.2 mV
     - 0
   * - ff_hot
     - 40
     - clocked, DC
     - 121.00 mV
     - 9.00 mV (7.37 to 11.56 mV)
     - 94.0 to 148.0 mV
     - 0

The 200-seed sigma at tt is 7.55 mV, within the 9 mV that the redraw was held
to and 4.45 mV under the specification's 12 mV; the 40-seed figures at
ss_cold and ff_hot rose from 7.61 and 8.58 mV, inside their intervals of
before, and mean plus and minus 3 sigma stays inside 90 to 150 mV at every
corner, with 4.0 mV to spare at ff_hot. The runs took 159, 28 and 33 CPU
minutes (32 minutes of wall time at -j 5 for tt, with up to three other
simulations on the machine).

Before the redraw
~~~~~~~~~~~~~~~~~

One run of ``make mismatch MISMATCH_JOBS=4`` on the circuit of commit 3862122,
with the column bias diodes (ip/colbias.sp) of the 64-column array; its
source record shows no change under ip/ against that commit. The bump column
is the extracted layout and the other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seeds
     - Figure
     - Mean
     - Sigma (95%)
     - Mean - 3 sigma to mean + 3 sigma
     - Seeds 4.5 mV from DC
   * - tt
     - 200
     - clocked, DC
     - 119.77 mV
     - 7.31 mV (6.66 to 8.11 mV)
     - 97.8 to 141.7 mV
     - 0
   * - ss_cold
     - 40
     - clocked, DC
     - 119.88 mV
     - 7.61 mV (6.24 to 9.77 mV)
     - 97.1 to 142.7 mV
     - 0
   * - ff_hot
     - 40
     - clocked, DC
     - 119.60 mV
     - 8.58 mV (7.03 to 11.02 mV)
     - 93.8 to 145.4 mV
     - 0

Every seed printed both figures, and at every corner the clocked reads 3 mV
either side confirmed the seed's DC crossing, so the clocked and DC figures
are the same numbers, known to within those 3 mV. Mean plus and minus 3
sigma stays inside 90 to 150 mV at every corner, with 3.8 mV to spare at
ff_hot. The runs took 119, 21 and 21 CPU minutes (30 minutes of wall time at
-j 4 for tt).

The column bias moved the tt figure from 7.11 mV (the campaign before it, on
commit f837f2e with progdiff's 40 kohm units, which the review of the array
work repeated on commit ca14bf3 and got 7.11 mV again) to 7.31 mV. The two
intervals overlap, and the seeds draw the new bias devices as well, so every
draw after them moved. The diodes of the target column and of its left
neighbour, whose VBN serves L, now sit between T and L; this campaign does
not split the sigma into its devices' shares.

Before the column bias the 200-seed sigma at tt was 7.11 mV. For a true sigma of 7.1 mV, a 40-seed
estimate falls between about 5.8 and 9.1 mV in 95 of 100 runs. The CI runs
of commits 71907d2 (5.53 mV) and f787e21 (7.85 mV) were 40-seed runs of an
earlier circuit whose draws fell on the devices in two orders. 7.85 mV lies
inside that interval and 5.53 mV just under it, so the two figures read as
two draws of one spread, the first of them a low one, rather than as a
change of the design. The ff_hot figure over 40 seeds (8.40 mV) is not a
paired rerun of the 6.22 mV in the table above, because the pixel and row
driver gained and lost devices in between and moved every draw after them.

To show that the script reads real outputs, we ran the target's tt part once
with 10 seeds, ``make mismatch MISMATCH_CORNERS=tt MISMATCH_SEEDS_tt=10``, on
the working tree of commit 1957dd4 with the comparator above and the pixel
with a row-switched load (title line "3T pixel: hard reset, source follower,
row-switched load", its load gates on VBN and a row switch at their source).
Every seed printed both figures and every clocked threshold agreed with its DC
crossing. The run took 4.2 minutes and 8.3 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Figure (tt, seeds 1 to 10)
     - Mean
     - Sigma (95%)
     - Mean - 3 sigma to mean + 3 sigma
   * - clocked threshold
     - 120.53 mV
     - 6.55 mV (4.51 to 11.96 mV)
     - 100.9 to 140.2 mV
   * - DC crossing
     - 120.53 mV
     - 6.55 mV (4.51 to 11.96 mV)
     - 100.9 to 140.2 mV

Ten seeds say little about the spread, and these figures are not the
campaign's.
