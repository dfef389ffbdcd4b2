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
the bias lines, the row lines and the sequencer.

Block diagram
-------------

::

   VREF --> progdiff --A,B--> replica (2 followers, 4 unit bumps) --BLR--+
                                                                         |       CLK
   pixel(r-1) --OUT--+                                                   v        |
   pixel(r)   --OUT--+--> bump unit(r) --BL (16 units)--------------> comparator --> EDGE
   left col(r) -OUT--+                                     (loads, EQ, preamp, latch, hold)
   biasgen --VBP,VBN,VBNC--> tails, loads, progdiff   sequencer --> rowdrv --> WB, EN, EN_N, RST_N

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
     - row r's follower loads on (rows k and k-1 of a read)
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

Inside an array, VBP, VBN, VBNC (from biasgen), A and B (from progdiff) are
shared by all columns. The row sequencer (rtl/sequencer.sv) has the ports clk,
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

@TABLE@

Timing of a read
----------------

The sequencer runs from a 10 MHz clock, 200 cycles a row step (20 us), 16
steps a frame (320 us). At step k it releases the resets of rows k and k-1
together, so T and U integrate for the same time. The read follows.

.. list-table::
   :header-rows: 1

   * - cycle of the step
     - time after release
     - event
   * - 0
     - 0
     - resets of rows k and k-1 released
   * - 160
     - 16.0 us
     - WORD on rows k and k-1, EN on row k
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
     - WORD, EN and comparator clock fall, EQ rises, rows k and k-1 back in reset

Row 0 has no upper neighbour, so its U input is its own output and its bit is
not judged. The left column of the slice is at the array's left edge, so its L
input is its own T.

@TIMING@

Power
-----

@POWER@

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
     - replica followers at A and B, and four unit bumps (two on A-B, two on B-A)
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
simulates the transistor threshold of the same column (sign T brighter than
both neighbours), so the agreement row compares like with like.

@MODEL@

To use the model, compile model/column_params.sv first (a package), then the
block files, with ``iverilog -g2012``. A testbench sets each pixel's discharge
rate (``rate``, V/ns) and drives the column's word, en, rst_row_n, eq and
comp_clk, for example from the sequencer. ``make model_params`` regenerates
the committed tt parameters. Note that the model has no mismatch and no noise,
that its read has no settling term (the clocked threshold lies within 5 mV of
the DC crossing), and that an idle follower's output is taken at VDD.

Logic
-----

@LOGIC@

Layout
------

.. image:: bumpcol_layout.png

The drawn block is the bump column (layout/bumpcol.py): 16 units at the 20 um
pixel pitch, a dummy row, and the replica at the foot built of the same bump
cell. The column is 75.9 x 400.7 um. A unit is 20 um tall and 76 um wide,
against the 20 x 16 um that the budget set aside for it, so fitting the unit
into a pixel is open work for the array. The comparator, bias generator,
progdiff and row drivers are schematics.

@LAYOUT@

Plots
-----

.. image:: threshold_corners.png

.. image:: threshold_sigma.png

.. image:: read_waveforms.png

@PLOTS@

Rows not met and targets missed
-------------------------------

@OPEN@
