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
   * - EDGEA, EDGEB
     - output
     - logic, high for an edge
     - held edge bits of the two columns, to the sequencer

Inside an array, PB, NB and NBC (from biasgen), VBP, VBN and VBNC (from the
columns' own bias diodes on those lines), A and B (from progdiff) are shared by
all columns. The row sequencer (rtl/sequencer.sv) has the ports clk,
rst_n, word[15:0], en[15:0], rst_row_n[15:0], eq, comp_clk, edge and
edge_bits[15:1].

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

Every figure in this section comes from the CI run of commit e040fef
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
     - 118.4 mV
     - 118.9 to 119.8 mV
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
     - 8.1 mV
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
     - 421 mV, within 3 mV, a lower bound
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
     - 1.8 mV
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
     - -0.21 %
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
     - 14.18
     - 10.48
     - 10
   * - preamp tail drain-source voltage
     - 644 mV
     - 409 mV
     - 866 mV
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
shapes and devices as this run's) it is 7.55 mV (6.88 to 8.38 mV at 95%),
8.71 mV over 40 seeds at ss_cold and 9.00 mV over 40 at ff_hot, with mean
plus and minus 3 sigma inside 90 to 150 mV at each corner (doc/mismatch.rst).
ngspice has no noise
in transient, and no noise figure is given.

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
     - 118.4 mV
     - 120.4 mV
     - 
   * - threshold (sign pp), the column alone
     - 119.2 mV
     - 118.4 mV
     - 118.5 mV
     - 
   * - difference
     - +0.8 mV
     - 0.00 mV
     - +1.9 mV
     - +/-2 mV
   * - bump tail current at rest (two units), 64 columns and alone
     - 603.9, 605.1 nA
     - 418.3, 418.8 nA
     - 827.0, 828.9 nA
     - 
   * - difference
     - -0.19 %
     - -0.11 %
     - -0.23 %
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
     - 0.868, -0.319 V
     - pixel follower, OUT = gain SN + offset
   * - ReplicaGain, ReplicaOffset
     - 0.864, -0.316 V
     - replica follower
   * - UpperPeak, UpperSlope, UpperKeepAlive
     - 131.9 nA, 14.48 /V, 6.33 nA
     - T-U bump: I0, kappa/2UT, keep-alive (the T-L bump is the same)
   * - ReplicaPeak, ReplicaSlope, ReplicaCentre, ReplicaKeepAlive
     - 133.5 nA, 14.53 /V, 0.12 mV, 6.12 nA
     - each of the replica's four unit bumps
   * - ProgA, ProgB
     - 1.1001 V, 0.9802 V
     - programmed difference, A - B = 119.9 mV
   * - IdleLeak
     - -0.41 pA
     - one idle unit into BL (it leaks current into the line)
   * - LoadSlope, LoadBlAt10n
     - 33.1 mV, 225.0 mV
     - diode load, n UT and VSG at 10 nA
   * - ComparatorOffset
     - 0.0 mV
     - preamp input offset, BL - BLR at the trip

The model's thresholds for sign pp were 120.06, 119.52 and 119.91 mV at tt,
ss_cold and ff_hot, against clocked transistor thresholds of 119.18, 118.44
and 118.52 mV (brackets of 0.37 mV). At ss_cold the transistor DC crossing is
119.37 mV, so 0.9 mV of the 1.08 mV there is the read's settling, which the
model leaves out (see Design failures, 'Model without the read's settling at
ss_cold').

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
three frames and checks WORD (two rows at every cycle), EN, EQ, the comparator
clock and the row resets cycle by cycle against cycle numbers written out in
the testbench, and the
edge bits of a 16-row step pattern after each frame: 0 failures. The reset
test (benches/reset_tb.sv) finds no unknown output bit during or after reset,
with the clock running or stopped.

The sequencer goes through the kit's stock OpenROAD flow (flow/run.py) with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit and a 5%
derate.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - setup slack, slow and fast
     - 77.79 and 78.95 ns
     - 0 ns
   * - hold slack, slow and fast
     - 0.320 and 0.104 ns
     - 0 ns
   * - routing DRC and antenna violations
     - 0
     - 0
   * - die
     - 158.4 x 158.4 um, 382 cells without fillers
     - 

Four slips are planted as faults, and the same run caught each of them: the
OTA's inputs swapped (stability fails), R2 of progdiff drawn with eight units
instead of six (the range row fails), row 0's U input opened in the layout
(LVS fails) and the edge bit sampled one cycle early (the logic bench fails).
With the R2 slip applied to a copy, a model bench run at tt outside CI moved
the model's threshold from 120.9 to 161.7 mV and the transistors' to
159.3 mV.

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
CI run of commit e040fef: the threshold at each corner against temperature
and supply, the threshold histogram over 40 seeds, and one read at tt with BL,
BLR and the preamp output at 20 mV on either side of the clocked threshold.

Rows not met and targets missed
-------------------------------

Every binding and stretch row of the specification and every row of the
project's own (array_threshold, array_tail, array_flat, array_step,
array_vbn, array_startup) are met, and signoff/pending lists nothing. The flat
dark pixel's bump tail has 88 mV at ss_cold, -40 C, 1.08 V and meets its 4 UT
target at every point. This design target is missed:

* Slice power is 23.5 uW against the 15 uW target, within the 25 uW row.

Not simulated: noise (ngspice has none in transient), the slice's step
pattern under mismatch in CI (three seeds outside CI, doc/slice_mismatch.rst),
the crossings in CI (outside CI, doc/crossings.rst, on a circuit before the
column bias), and the 64-column array with its columns drawn out one by one
(the benches lump the further columns). The unit is drawn at the pixel pitch
with its matched pairs drawn alike, which closes R22 and R27 of the review
(doc/design_review.rst).
