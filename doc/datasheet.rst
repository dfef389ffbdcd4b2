sawgrass-edge datasheet
=======================

sawgrass-edge is one column of an in-pixel edge detector for a CMOS vision
sensor on IHP SG13G2, at 1.2 V with sg13_lv devices only. Each 3T pixel drives
a subthreshold bump unit that compares the target pixel T with its upper
neighbour U and its left neighbour L. The two bump currents of the selected
pixel sum on the column bitline, and a clocked comparator declares an edge
when that sum falls below the current of a replica bump pair. The replica sees
a programmed difference, a ratio of rppd resistors applied to a 0.6 V
reference, so the 120 mV threshold follows UT and process untrimmed from -40
to 85 C and from 1.08 to 1.32 V.

A pixel is an edge when both of its differences are large. A step along one
axis alone is never an edge: the decision contour runs through (120, 120) mV
and tends to about 90 mV on each axis.

The column is delivered as a 2 x 16 slice (a left-edge column and a target
column), with one bias generator, one programmed-difference block, 16 row
drivers and the row sequencer. An array tiles the column 64 times and shares
the bias lines, the row lines and the sequencer; the column has been simulated
with the 62 further columns of a 64-column array on those lines (see Array).

Block diagram
-------------

::

   VREF --> progdiff --A,B--> replica (2 followers, 4 unit bumps) --BLR--+
                                                                         |       CLK
   pixel(r-1) --OUT--+                                                   v        |
   pixel(r)   --OUT--+--> bump unit(r) --BL (16 units)--------------> comparator --> EDGE
   left col(r) -OUT--+                                     (loads, EQ, preamp, latch, hold)
   biasgen --PB,NB,NBC--> colbias (one a column) --VBP,VBN,VBNC--> tails, loads, progdiff
   sequencer --> rowdrv --> WB, EN, EN_N, RST_N

Pins
----

The slice (ip/slice.sp) has these pins. Logic levels are 0 and VDD.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - one supply for pixels, bias, comparators and row drivers
   * - VREF
     - input
     - 0.6 V, source of 1 kohm or less
     - reference of the programmed difference
   * - SNA[0:15], SNB[0:15]
     - analog
     - VDD at reset, down to VDD - 0.3 V
     - sense nodes of the left and target columns, where the photodiodes connect
   * - WORD[0:15]
     - input
     - logic
     - row r's follower loads on (two rows at every moment, rows k-1 and k during the read of row k)
   * - EN[0:15]
     - input
     - logic
     - row r's bump unit onto the bitline (row k of a read)
   * - RSTIN[0:15]
     - input
     - logic, high releases
     - row r's pixel reset
   * - EQ
     - input
     - logic, high joins
     - joins BL and BLR between reads
   * - CLK
     - input
     - logic, rising edge decides
     - comparator clock
   * - SEL1, SEL0
     - input
     - logic, static through a frame
     - threshold code: 00, 01, 10 and 11 set 90, 120, 150 and 180 mV (01 from the sequencer's reset)
   * - PD
     - input
     - logic, high powers down
     - stops biasgen, progdiff and the comparators and parks EDGEA and EDGEB low; the rows must be idle
   * - EDGEA, EDGEB
     - output
     - logic, high for an edge
     - held edge bits of the two columns, to the sequencer

Inside an array, PB, NB and NBC (from biasgen), VBP, VBN and VBNC (from the
columns' own bias diodes on those lines), A and B (from progdiff) are shared by
all columns. The row sequencer (rtl/sequencer.sv) has the ports clk,
rst_n, word[15:0], en[15:0], rst_row_n[15:0], eq, comp_clk, edge and
edge_bits[15:1], and for the modes these:

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - code[1:0]
     - input
     - threshold code, static; loaded as each frame starts
   * - pd
     - input
     - power-down request, asynchronous, taken through two flops
   * - sel[1:0]
     - output
     - the code of the current frame, to SEL1 and SEL0; 01 after reset
   * - col_pd
     - output
     - to PD, one clock after the synchronised pd; 0 after reset

While the synchronised pd is high the sequencer holds every row idle (WORD,
EN and the row resets low, EQ high, the comparator clock low), and the edge
bits and the code hold. When it falls, col_pd falls on the next edge, the
rows stay idle for 250 cycles (25 us), and step 0 of a new frame follows.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - minimum
     - typical
     - maximum
   * - supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - -40 C
     - 27 C
     - 85 C
   * - reference VREF
     - 
     - 0.6 V
     - 
   * - sequencer clock
     - 
     - 10 MHz
     - 
   * - sense-node range below the reset level
     - 0
     - 
     - 300 mV

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and
capacitors at their worst case) and ff_hot (ff, 1.32 V, 85 C, best case), and
the threshold rows are also run at -40 and 85 C and 1.08 and 1.32 V within
each corner.

Electrical characteristics
--------------------------

Every figure in this section comes from the CI run of commit 84d3406
(``bash .ci/run`` on a clean clone, ``signoff run`` on signoff/sawgrass.toml
and signoff/bumpcol.toml). In every transistor figure the bump column is the
extracted layout (capacitance only) and the other blocks are schematics. The
column benches read the target column of ip/column.sp, and the slice benches
the whole slice. Thresholds are clocked thresholds at the sense nodes, the
equal difference \|T-U\| = \|T-L\| at which the comparator trips, for the four
signs of the two differences. A sense node falls with light, so a brighter
pixel sits lower. The signs are named by T-U and T-L in sense-node volts:
pp has T darker than both neighbours (U and L the difference below T), mm T
brighter than both, pm T darker than U and brighter than L, mp the reverse. Where the clocked reads 3 mV either side of the
DC crossing agreed with it, the threshold is the DC crossing and is known
within 3 mV. The columns min, typ and max run over the corners, with typ at
tt.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - bench
   * - edge threshold
     - 3 corners, -40 and 85 C, 1.08 and 1.32 V, 4 signs
     - 117.9 mV
     - 118.7 to 119.8 mV
     - 119.8 mV
     - 90 to 150 mV
     - threshold
   * - clocked reads at the DC crossing plus and minus 3 mV
     - same points
     - agree
     - agree
     - agree
     - 
     - threshold
   * - threshold sigma
     - tt, 40 mismatch seeds, sign pp
     - 
     - 7.5 mV
     - 
     - 12 mV
     - sigma
   * - decision time, WORD to a valid bit at 20 mV overdrive
     - each corner, sign pp, WORD of both read rows rising with EN from rest, loads off; 100 ns clock grid
     - 500 ns
     - 500 ns
     - 600 ns
     - 2000 ns
     - decision
   * - decision time, EN to a valid bit, WORD on a step ahead (the sequencer's read)
     - each corner, sign pp; 100 ns clock grid
     - 500 ns
     - 500 ns
     - 500 ns
     - 
     - decision
   * - margin of the sequencer's read to its clock
     - each corner
     - 1200 ns
     - 1200 ns
     - 1200 ns
     - 
     - decision
   * - sense-node span, threshold within 90 to 150 mV
     - ss_cold, -40 C, 1.08 V
     - 422 mV, within 3 mV, a lower bound
     - 
     - 
     - 200 mV
     - range
   * - wrong edge bits of the 16-row pattern
     - each corner, with the sequencer
     - 
     - 0
     - 0
     - 0
     - slice
   * - slice power, one row every 20 us
     - tt, 1.2 V, 27 C
     - 
     - 23.5 uW
     - 
     - 25 uW
     - slice
   * - edge bits of the whole slice moved by tolerances ten times tighter
     - tt, the slice deck at its own options and ten times tighter, 50 ns step limit
     - 
     - 0
     - 
     - 0
     - slice_tol
   * - start-up settling from a dead circuit, worst of a 1 us and a 1 ms ramp
     - each corner, the slice's loads; 1 us step limit
     - 6 us
     - 8 us
     - 14 us
     - 20 us
     - startup
   * - phase margin of the progdiff loop
     - each corner
     - 76 deg
     - 79 deg
     - 81 deg
     - 60 deg
     - stability
   * - model and transistor thresholds, absolute difference
     - each corner, sign pp, transistor bracket 0.5 mV
     - 0.6 mV
     - 1.2 mV
     - 1.7 mV
     - 10 mV
     - model
   * - model frames agreeing with the bump rule's contour
     - each corner, 7 frames of 16 x 16, pixels 5 mV or more from the contour
     - 100 %
     - 100 %
     - 100 %
     - 98 % (stretch)
     - frames
   * - threshold of the drawn column alone, at its pixel inputs
     - 3 corners, 4 points, 4 signs, A-B at 120 mV
     - 102 mV
     - 
     - 106 mV
     - 90 to 150 mV
     - column_threshold
   * - 64-column threshold less the column's own
     - each corner, sign pp, brackets of 0.5 mV
     - 0.00 mV
     - +0.8 mV
     - +1.9 mV
     - +/-2 mV (the project's row)
     - array
   * - 64-column tail current less the column's own
     - each corner, at rest
     - -0.19 %
     - -0.18 %
     - -0.10 %
     - +/-2 % (the project's row)
     - array
   * - edge bits of a flat dark area read by the 64-column array over a step
     - each corner
     - 
     - 0
     - 0
     - 0 (the project's row)
     - array
   * - reads at the bracket's ends over a step that disagree with the reads at rest
     - each corner, sign pp
     - 
     - 0
     - 0
     - 0 (the project's row)
     - array
   * - VBN at the clock less VBN before the row swap, 64 columns
     - each corner, worst of three reads over a step
     - under 0.02 mV
     - under 0.02 mV
     - under 0.02 mV
     - +/-1 mV (the project's row)
     - array
   * - start-up settling of the 64-column array's bias, worst of a 1 us and a 1 ms ramp
     - each corner, every block of 64 columns on the lines; 1 us step limit
     - 14 us
     - 15 us
     - 15 us
     - 20 us (the project's row)
     - array_startup

The stretch row threshold_tight (105 to 135 mV) holds at every point. The
threshold of the drawn column alone is lower because it is taken at the
pixel outputs, after the followers, whose gain the replica's own followers
cancel at the sense nodes.

Design figures printed beside the rows, from the same run:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - design target
   * - preamp gain at the crossing
     - 12.18
     - 14.20
     - 10.47
     - 10
   * - preamp tail drain-source voltage
     - 644 mV
     - 409 mV
     - 867 mV
     - 80 mV
   * - dip of VBNC during a read
     - 0.05 mV
     - 0.03 mV
     - 0.06 mV
     - 
   * - flat dark pixel's bump tail drain-source voltage, lowest of 4 points
     - 96 mV
     - 88 mV
     - 107 mV
     - 4 UT (80 mV at -40 C)

The threshold sigma is the spread of one run's 40 seeds. Over 200 seeds at tt
outside CI (one run of ``make mismatch`` on commit ec9b861, the same column
shapes and devices as this run's, before the comparator's tail switch and
progdiff's tap string) it is 7.55 mV (6.88 to 8.38 mV at 95%),
8.71 mV over 40 seeds at ss_cold and 9.00 mV over 40 at ff_hot, with mean
plus and minus 3 sigma inside 90 to 150 mV at each corner (doc/mismatch.rst).
ngspice has no noise
in transient, and no noise figure is given.

Modes
-----

The threshold code SEL1 SEL0 sets the programmed difference to 90, 120, 150
or 180 mV (codes 00, 01, 10 and 11). progdiff takes B at one of four taps of
its R2 string, 4.5, 6, 7.5 and 9 rppd units below A (each half unit is two
units in parallel), so every setting is a ratio of rppd units applied to
VREF, untrimmed. The ratio's current stays in the string. Each tap reaches B
through a PMOS switch that carries only the gate current of the replica
followers on B, and with the followers of a 64-column array lumped on B the
on switch drops 3.3, 1.0 and 13.8 uV at tt, ss_cold and ff_hot (array start-up
bench, row tap_switch, 200 uV). The specification's rows are judged at code
01, the sequencer's reset value.

The settings are judged at each corner's own supply and temperature (tt at
1.2 V and 27 C, ss at 1.08 V and -40 C, ff at 1.32 V and 85 C), which are the
points that bind: slow and cold for the settling of the 180 mV read, whose
bitline current at the threshold is about a fifth of that at 120 mV, and fast
and hot for the idle units' leakage against that current and for the
one-axis margin at 90 mV. The 120 mV row is the specification's, over its
supply and temperature box. Figures are from the CI run of commit 84d3406,
extracted bump column and schematic blocks; the band of each setting is
+/-25% of it. The thresholds are DC crossings confirmed by clocked reads 3 mV
either side, so each is known within 3 mV, except at 180 mV and ss_cold, where
the clocked bracket of 3 mV is given.

.. list-table::
   :header-rows: 1

   * - setting
     - tt
     - ss_cold
     - ff_hot
     - band
     - bench
   * - 90 mV
     - 89 to 90 mV
     - 89 to 90 mV
     - 89 mV
     - 67.5 to 112.5 mV
     - setting90
   * - 120 mV (4 points a corner)
     - 119 to 120 mV
     - 119 to 120 mV
     - 118 to 120 mV
     - 90 to 150 mV
     - threshold
   * - 150 mV
     - 149 to 150 mV
     - 149 to 150 mV
     - 148 mV
     - 112.5 to 187.5 mV
     - setting150
   * - 180 mV
     - 179 to 180 mV
     - 173 to 177 mV (brackets)
     - 177 mV
     - 135 to 225 mV
     - setting180
   * - A-B, 90, 120, 150 and 180 mV
     - 89.91, 119.88, 149.85, 179.82 mV
     - 89.93, 119.90, 149.88, 179.85 mV
     - 89.44, 119.26, 149.07, 178.88 mV
     - within 3 mV
     - codes
   * - decision time from WORD at 180 mV, 20 mV of overdrive
     - 600 ns
     - 1300 ns
     - 600 ns
     - 2000 ns
     - setting180
   * - edge bits of 2 flat areas and 4 one-axis steps at 90 mV
     - 0
     - 0
     - 0
     - 0
     - setting90
   * - model less transistors, sign pp, 90 mV and 180 mV
     - 1, 3 mV
     - 0.5, 7 mV
     - 2, 3 mV
     - 10 mV
     - model

.. image:: threshold_settings.png

At 180 mV and ss_cold the clocked threshold lies 4.5 mV under the DC
crossing (179.0 mV): the read without an edge first swings toward an edge
after EQ and is right only from 1.3 us after WORD, so the clock at 1.7 us
after EN leaves it 400 ns. The model has no settling term, so its agreement
there is 7 mV, with a transistor bracket of 0.75 mV. The flat areas are at the reset level and 200 mV below it;
the one-axis steps have U or L 200 mV brighter or darker than the other two
nodes.

A step along one axis alone (one difference zero, the other large) carries
one bump's peak I0 on the bitline against the replica's 2 I0
sech^2(kappa dVp/2UT), so it would read as an edge below the setting at which
sech^2 is one half. With the slope and follower gain that the model bench
fits at each corner, that is 72.4 mV at tt (27 C), 54.4 mV at ss_cold (-40 C)
and 85.4 mV at ff_hot (85 C). This is why 90 mV is the lowest setting. The
margin at 85 C is 4.6 mV, or 7% of the bitline current. The flat and
one-axis reads above were right at every corner without mismatch, but the
margin at 85 C is less than one sigma of the threshold's mismatch, so under
mismatch a large share of pixels read one-axis steps as edges at 90 mV and
85 C, and the 90 mV setting is not for use near 85 C.

PD high powers the column down. biasgen clamps PB and VBP to VDD and NB, NBC,
VBN and VBNC to VSS, holds the start-up's kick and run nodes low and opens
the hold of kick, progdiff opens its VREF divider at the foot and clamps its
OTA output to VSS, and each comparator switches its preamp tail off at the
sources and clears its hold latch, so EDGE is low (5 uV at ff_hot). When PD
falls, the start-up kicks the core as at power-on.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
     - bench
   * - standby current of the slice, VDD and VREF, rows idle and dark
     - 72.1 nA
     - under 5.1 nA, still falling
     - 2498 nA
     - 50 nA at ff_hot (not met)
     - standby
   * - wake-up from the end of PD until a bump tail, a pixel load, a preamp
       tail and A-B are within 2% of their values before power-down
     - 9.5 us
     - 16 us
     - 7 us
     - 20 us
     - standby

The standby current is averaged over the last 50 us of 200 us of power-down
and is given only where it lies within 2% and 1 nA of the 50 us before; at
ss_cold it fell from 5.1 to 4.0 nA between the two and is not given. The
standby row is not met. With the bias off, the lv devices still leak at
85 C, 1.8 uA of it in the two drawn bump columns, which have no power-down of
their own (see Design failures, 'Standby current at ff_hot', and the row in
signoff/pending). Wake-up at ss_cold is set by VBNC's 2 pF, recharged by the
slice's two 50 nA column feeds.

Timing of a read
----------------

The sequencer runs from a 10 MHz clock, 200 cycles a row step (20 us), 16
steps a frame (320 us). At step k it releases the resets of rows k and k-1
together, so T and U integrate for the same time. WORD keeps exactly two rows
on: rows k-1 and k until the end of the read of row k, then rows k and k+1.
A row's load therefore turns on while the row is still in reset, a whole step
before its read, and at the same instant as another row's load turns off. The
read follows.

.. list-table::
   :header-rows: 1

   * - cycle of the step
     - time after release
     - event
   * - 180 of step k-1
     - -2.0 us
     - WORD moves from row k-2 to row k, in reset
   * - 0
     - 0
     - resets of rows k and k-1 released
   * - 160
     - 16.0 us
     - EN on row k
   * - 164
     - 16.4 us
     - EQ falls, once the unit has turned on
   * - 177
     - 17.7 us
     - comparator clock rises
   * - 179
     - 17.9 us
     - edge bit of row k taken into edge_bits[k]
   * - 180
     - 18.0 us
     - EN and comparator clock fall, EQ rises, rows k and k-1 back in reset, WORD moves from row k-1 to row k+1

Row 0 has no upper neighbour, so its U input is its own output and its bit is
not judged. The left column of the slice is at the array's left edge, so its L
input is its own T.

The decision time is the first clock at which the preamp output has cleared
the latch's own offset of about 15 mV on the right side at 20 mV of
overdrive, plus the latch's resolution. Timed from WORD, with the target and
upper rows' WORD rising with EN from a point at rest with their loads off (two
rows far from the read hold WORD on, as the sequencer always keeps two rows
on), it is right from the clock 500 ns after WORD at tt and ff_hot and 600 ns
at ss_cold (clock delays on the 100 ns clock grid, plus the latch's resolution
of under 1 ns), where the read without an edge is the slow one. In the sequencer's read, WORD is on a step
ahead and the decision is right 500 ns after EN at every corner; the
sequencer clocks the comparator 1.7 us after EN, 1.2 us later. The read's waveforms, plotted below, are the sequencer's read.

Power
-----

The 2 x 16 slice draws 23.5 uW at tt, 1.2 V and 27 C, with one row read
every 20 us, from every supply and the reference (slice bench, averaged over
a whole 320 us frame). The sequencer's output buffers have their own supply in
the bench and are not counted. Two rows of followers are on at every moment (0.25 uA
each a pixel), and progdiff's output branch carries 1 uA so that A and B hold
against the gate leakage of 64 columns of replicas. The design target was
15 uW. In an array the
bias generator and progdiff are shared, and each further column adds its
pixels, bump column, comparator and bias diodes.

Each column's bias cell (ip/colbias.sp) draws 250 nA by design at every
corner's own core current: one 50 nA core unit into each of the VBN and VBNC
stacks and one 150 nA copy of the core's reference into the VBP stack, 0.30
uW a column at 1.2 V and 19.2 uW for 64 columns. Its 15 devices have 65 um^2
of gate (the ten 4u by 1u units of the two NMOS stacks 40 um^2); drawn at the
20 um pitch they are estimated at a strip of 20 x 8 um a column, about
10,000 um^2 for 64 columns, not yet drawn. The bias generator lost its 10 pF
capacitor on VBN (four 41 x 41 um MIM plates, 6,700 um^2). Each bump
column's keep-alive bias (ip/keepalive.sp, drawn at the column's foot) sinks
about a quarter of a 250 nA load unit from VBK by design, and the ten copies
of the keep-alive device that set VBK pass it to the column's 108
keep-alives at about a tenth each. The array
start-up bench's running copy, every block of 64 columns held in its
power-up state with every replica and comparator running and every row idle,
draws 507 uA at tt (325 uA at ss_cold, 801 uA at ff_hot).

Array
-----

An array tiles the column 64 times at the 20 um pixel pitch and shares PB,
NB, NBC, VBP, VBN, VBNC, A, B, the row lines, EQ and the comparator clock.
biasgen sends its reference currents on PB, NB and NBC, and each column makes
its own VBP, VBN and VBNC with its own diodes on the shared lines, so each
line's current grows with its load and each column's diodes carry that
column's gate leakage. The pixel loads' gates sit on VBN at every row and a
read closes only the row switches at their sources, but turning one row's
loads on and another's off in the row swap kicks VBN by 4.0 to 7.6 mV, and it
is back within 0.02 mV at the clock. WORD keeps two rows on and moves by one
row at the end of each read, so a row's load turns on in reset a whole step
before its read, against another row's turn-off. The row drivers are sized
for 64 columns.

The array bench reads the column with the 62 further pixel columns, 63
further bump columns and comparators and 62 further bias cells of a
64-column array lumped on those lines (each block's own subcircuit with every
kit device multiplied by the columns it stands for), all reading a flat dark
area.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - threshold (sign pp), 64 columns
     - 119.9 mV
     - 119.1 mV
     - 120.0 mV
     - 
   * - threshold (sign pp), the column alone
     - 119.2 mV
     - 119.1 mV
     - 118.1 mV
     - 
   * - difference
     - +0.75 mV
     - 0.00 mV
     - +1.87 mV
     - +/-2 mV
   * - bump tail current at rest (two units), 64 columns and alone
     - 604.0, 605.1 nA
     - 418.4, 418.8 nA
     - 823.7, 825.2 nA
     - 
   * - difference
     - -0.18 %
     - -0.10 %
     - -0.19 %
     - +/-2 %
   * - flat dark area read over a whole step
     - no edge
     - no edge
     - no edge
     - no edge
   * - bracket's ends read over a whole step (low, high)
     - no edge, edge
     - no edge, edge
     - no edge, edge
     - as at rest
   * - VBN at rest, largest kick of the row swap
     - 188.3 mV, 5.6 mV
     - 282.2 mV, 7.6 mV
     - 104.3 mV, 4.0 mV
     - 
   * - VBN at the clock less at rest, worst of three reads
     - under 0.02 mV
     - under 0.02 mV
     - under 0.02 mV
     - +/-1 mV

Thresholds are bisected to 0.5 mV. At ff_hot the 64-column threshold is
higher mostly because the gate leakage of 64 replicas' followers loads A and
B through progdiff's resistors (Design failures, 'Gate leakage of 64 replicas
on A and B'). The tail current is that of a copy of the bump tail's two units
at each deck's VDD and VBP at rest, with 0.3 V across it.

The array start-up bench (benches/array_startup.sp) loads the bias lines with
every block of 64 columns as kit devices at their power-up bias (1024 pixels
with their loads, 1024 bump units, 64 replicas, comparators and column bias
cells, and the wire of VBP along each column from the bump column's
extraction). A copy on a 1 us and one on a 1 ms ramp start dead, and a copy on
a steady supply is the reference at the end of the run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - settling of a bump tail, a pixel load, a preamp tail and A-B within 2%, worst ramp
     - 15 us
     - 16 us
     - 15 us
     - 20 us
   * - tail (one unit), pixel load unit, preamp tail unit of the reference
     - 306, 394, 394 nA
     - 213, 272, 272 nA
     - 419, 561, 557 nA
     - 
   * - A-B of the reference
     - 120.15 mV
     - 119.94 mV
     - 121.26 mV
     - 

Model
-----

model/ is the column in real-number SystemVerilog for Icarus, one file a
block, each written as its equations.

.. list-table::
   :header-rows: 1

   * - file
     - equation
   * - pixel.sv
     - sense node VDD in reset, falling at the photocurrent rate after release; OUT = gain SN + offset while WORD is high
   * - bump.sv
     - Delbruck bump: the pair splits 4 I0 as a logistic of 2 (kappa/2UT)(dV - centre), and the correlator passes (I1 + k)(I2 + k)/(I1 + I2 + 2k), with k the keep-alive of each mirror diode
   * - bumpunit.sv
     - T-U and T-L bumps onto the bitline while EN is high, the idle unit's leakage otherwise
   * - replica.sv
     - replica followers at A and B, and four unit bumps (two on A-B, two on B-A, each pair with its own sign of the centre)
   * - comparator.sv
     - diode loads (VSG at 10 nA plus n UT ln(I / 10 nA), BLR shared by two), EQ, preamp input offset, latch with hold
   * - column.sv
     - 16 pixels and units, replica and comparator
   * - column_params.sv
     - the parameters, generated by benches/model.py

The bench model characterises the blocks at each corner through the sign-off
header and netlist (pixel with its row driver and bias, the extracted bump
column with the comparator's loads holding BL and BLR, progdiff and the
comparator), writes the parameters into its run folder, and finds the model's
threshold by bisection of clocked reads in Icarus. In the same run it
simulates the transistor threshold of the same column (sign pp, T darker than
both neighbours), bisected to a clocked bracket of 0.5 mV, so the agreement
row compares like with like. The replica's two signs are read at their own
output switches and fitted apart, so its centre and slope are those of the
cell, and every fit is a least-squares fit of scipy.

The parameters at tt, from the committed model/column_params.sv (made by
``make model_params`` on the extracted column), are these.

.. list-table::
   :header-rows: 1

   * - parameter
     - value at tt
     - meaning
   * - PixelGain, PixelOffset
     - 0.866, -0.328 V
     - pixel follower, OUT = gain SN + offset
   * - ReplicaGain, ReplicaOffset
     - 0.862, -0.325 V
     - replica follower
   * - UpperPeak, UpperSlope, UpperKeepAlive
     - 163.8 nA, 14.07 /V, 11.4 nA
     - T-U bump: I0, kappa/2UT, keep-alive (the T-L bump is the same)
   * - ReplicaPeak, ReplicaSlope, ReplicaCentre, ReplicaKeepAlive
     - 165.2 nA, 14.12 /V, 0.11 mV, 11.0 nA
     - each of the replica's four unit bumps
   * - ProgA, ProgB0 to ProgB3
     - 1.1001 V; 1.0102, 0.9802, 0.9503, 0.9203 V
     - programmed difference at codes 0 to 3, A - B = 89.9, 119.9, 149.8 and 179.8 mV
   * - IdleLeak
     - -0.41 pA
     - one idle unit into BL (it leaks current into the line)
   * - LoadSlope, LoadBlAt10n
     - 33.8 mV, 223.7 mV
     - diode load, n UT and VSG at 10 nA
   * - ComparatorOffset
     - 0.0 mV
     - preamp input offset, BL - BLR at the trip

The model's thresholds for sign pp were 120.36, 119.71 and 119.86 mV at tt,
ss_cold and ff_hot, against clocked transistor thresholds of 119.15, 119.09
and 118.13 mV (brackets of 0.37 mV). At ss_cold the transistor DC crossing is
119.28 mV, so 0.2 mV of the 0.6 mV there is the read's settling, which the
model leaves out; at 180 mV it is 4.5 mV of about 7 mV (see Modes, and
Design failures, 'Model without the read's settling at ss_cold').

The frames bench reads seven frames through 16 model columns with the
sequencer at each corner's own parameters: a bright square, 4 x 4 tiles, a
horizontal and a diagonal ramp, a diagonal staircase of 170 mV steps, and
seeded noise of 40 and 100 mV on mid-grey. It compares the bits with a Python
reference of the bump rule, the decision contour of two sech^2 against the
replica's at the corner's temperature, and leaves out the pixels within 5 mV
of the contour (the model's agreement with the transistors, scaled by the
contour's slope). Of 1663 to 1669 judged pixels a corner, none was missed,
and 11 to 17 were not judged.

To use the model, compile model/column_params.sv first (a package), then the
block files, with ``iverilog -g2012``. A testbench sets each pixel's discharge
rate (``rate``, V/ns) and drives the column's word, en, rst_row_n, eq and
comp_clk, for example from the sequencer. ``make model_params`` regenerates
the committed tt parameters. Note that the model has no mismatch and no noise,
that its read has no settling term (the clocked threshold lies 0.9 mV under
the DC crossing at ss_cold, -40 C, 1.08 V), and that a follower without WORD
is taken at VDD.

Logic
-----

The row sequencer (rtl/sequencer.sv) is synthesisable SystemVerilog. Its
testbench (benches/logic_tb.sv) runs it around two column models through
seven frames and checks WORD (two rows at every cycle), EN, EQ, the comparator
clock and the row resets cycle by cycle against cycle numbers written out in
the testbench, and the edge bits after each frame: 0 failures. Frames at
codes 00 and 11 read a pattern of 135 mV differences as all edges and as no
edge, the code is changed within frames and must reach sel only as the next
frame starts, sel is 01 after reset, and a power-down within a frame must
idle the rows three clock edges after pd rises and hold them idle until 250
cycles after col_pd falls, when the first read of a new frame follows. The
reset test (benches/reset_tb.sv) finds no unknown output bit during or after
reset, with the clock running or stopped and with pd low or high.

The sequencer goes through the kit's stock OpenROAD flow (flow/run.py) with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit and a 5%
derate.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - setup slack, slow and fast
     - 77.18 and 78.67 ns
     - 0 ns
   * - hold slack, slow and fast
     - 0.316 and 0.098 ns
     - 0 ns
   * - routing DRC and antenna violations
     - 0
     - 0
   * - die
     - 172.1 x 172.1 um, 511 cells without fillers
     - 

Six slips are planted as faults, and the same run caught each of them: the
OTA's inputs swapped (stability fails), R2 of progdiff drawn with eight units
instead of six above its 120 mV tap (the range row fails), row 0's U input
opened in the layout (LVS fails), the edge bit sampled one cycle early (the
logic bench fails), the 90 and 150 mV taps swapped (programmed_codes fails
with 60 mV) and the start-up's kick clamp wired to the inverted power-down,
so that the bias never restarts after PD (wake fails). With the R2 slip
applied to a copy of an earlier circuit (six R2 units, no taps), a model
bench run at tt outside CI moved the model's threshold from 120.9 to 161.7 mV
and the transistors' to 159.3 mV; it was not run again on the tap string.

Layout
------

.. image:: bumpunit_layout.png

.. image:: bumpcol_layout.png

The drawn block is the bump column (layout/bumpcol.py): 16 units at the 20 um
pixel pitch, a dummy unit, and the replica at the foot, two more of the same
unit with their output switches always on, above its followers, loads and the
keep-alive bias. The script places the kit's PCells one finger at a time;
fingers whose facing diffusions carry one net share that diffusion. As the
script prints them:

.. list-table::
   :header-rows: 1

   * - Drawn cell
     - Size
     - Against
   * - bump unit (two bumps, output switch, COR pull-up)
     - 20.00 x 15.41 um, 308 um^2
     - 20 x 16 um set aside beside a 20 x 20 um pixel
   * - bump column, buses included
     - 20.00 x 416.08 um
     - at most 20 um wide

A unit stacks four rows across the 20 um: the two bumps' mirror diodes, their
correlators, their input pairs with the tails and enable switches, and the
keep-alives with the output switch and the COR pull-up. VDD, VSS, VBP, VBK and
the bitline run the column's length on Metal3 over the devices. EN and EN_N
cross the column on Metal4; each row's pixel output OUT leaves on the right
edge at the height where LIN enters on the left, so that abutted columns join
each pixel to the next column's left input; Metal5 joins each row's output to
the next row's upper input. BL leaves at the foot on Metal5 and BLR on Metal3.

The matched pairs, as the script's table gives them (review R22):

.. list-table::
   :header-rows: 1

   * - Pair
     - Drawn as
   * - input pair MI1, MI2 (8u x 0.5u each)
     - two 4 um fingers each, around its own drain, on one shared tail node:
       each device conducts one finger each way
   * - mirror diodes MD1, MD2 (4u x 1u each)
     - two 2 um fingers each around its own drain, the source between them;
       the row ends in dummies sharing the VSS diffusion
   * - correlator tops MC1, MC3 and bottoms MC2, MC4 (2u x 1u each)
     - each series pair on one diffusion, bottom device first, both pairs of a
       bump in one direction (the right bump's mirrored); dummies at the row's ends
   * - keep-alives MKD1, MKD2 (1u x 1u)
     - one direction, source on the left

The input pairs have no dummies of their own: the tail and the enable switch
stand 0.4 um from each pair's outer fingers.

The unit fits because the keep-alives are 1u x 1u devices on their own bias
line VBK (ip/keepalive.sp: four load units in series on VBNC sink about 60 nA
from ten copies of the keep-alive device), in place of three 0.15u x 10u
devices a bump on VBP, and the mirror diodes and correlators have half their
former gate area (4u x 1u and 2u x 1u, W/L kept). The resize moved the
threshold sigma over 40 paired seeds at tt on the schematic column from 7.23
to 7.63 mV (doc/mismatch.rst).

The column's LEF (build/lef/bumpcol.lef, written by the same script) gives
its size, each port on its own metal, and obstructions over all other metal;
signoff/bumpcol.toml hands it to signoff's lef check. The comparator, bias
generator, progdiff and row drivers are schematics.

signoff/bumpcol.toml judges the drawn column on its own: DRC clean, LVS
match, capacitance extraction, and its threshold at the pixel inputs within
limits at every point.

Plots
-----

.. image:: threshold_corners.png

.. image:: threshold_sigma.png

.. image:: read_waveforms.png

The plots are drawn by ``make plots`` (doc/plots.py) from the data of the
CI run of commit 84d3406: the threshold at each corner against temperature
and supply, the threshold histogram over 40 seeds, and one read at tt with BL,
BLR and the preamp output at 20 mV on either side of the clocked threshold.
The plot of the threshold by setting is in Modes.

Rows not met and targets missed
-------------------------------

Every binding and stretch row of the specification is met, and every row of
the project's own but one. The standby current at ff_hot is 2498 nA against
the 50 nA of the row standby_current, which is out of reach in this design and
stands in signoff/pending (see Modes, and Design failures, 'Standby current at
ff_hot', for the analysis and the four attempts). The CI run used 334 CPU
minutes, over the 200 aimed at, which also stands in signoff/pending (README,
Results). The flat dark pixel's bump tail has 88 mV at ss_cold, -40 C, 1.08 V
and meets its 4 UT target at every point. This design target is missed:

* Slice power is 23.5 uW against the 15 uW target, within the 25 uW row.

Not simulated: noise (ngspice has none in transient), the slice's step
pattern under mismatch in CI (three seeds outside CI, doc/slice_mismatch.rst),
the crossings in CI (outside CI, doc/crossings.rst, on a circuit before the
column bias), the 64-column array with its columns drawn out one by one
(the benches lump the further columns), the thresholds of the settings under
mismatch and over the supply and temperature box, and the standby and wake
of a 64-column array. Under mismatch, one-axis steps read as edges at 90 mV
and 85 C (Modes). The unit is drawn at the pixel pitch with its matched
pairs drawn alike, which closes R22 and R27 of the review
(doc/design_review.rst).
