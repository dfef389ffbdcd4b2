Design failures
===============

Each failure met while building the first-cut slice, with its cause and the fix
now in the design.

Supply node renamed in large subcircuit calls
---------------------------------------------

The first slice had a column level with 121 ports. Every device under it ran
from a floating supply near 0.4 V, so the bitline sat at 0.28 V and no bump
conducted. ngspice replaced the node VDD by the parameter ``{vdd}`` in any
subcircuit call of more than about 100 nodes, because the sign-off header and
the decks define a parameter of that name. We found the limit between 98 and
101 nodes with a resistor divider. The slice now places its pixels, bump
columns and comparators directly, and every subcircuit has fewer than 90
ports.

Bump response depended on the sign of the difference
----------------------------------------------------

With one series correlator a bump, the current at +120 mV was 0.61 times the
current at -120 mV, and the threshold moved from 108 mV to 130 mV between the
sign cases. The top device of the series pair has a drain-source voltage of
about 0.8 V and the bottom one of a few UT, so drain-induced barrier lowering
made the top device stronger and broke the symmetry of I1 I2 / (I1 + I2). The
correlator is now two half-width series pairs in opposite order. The ratio is
1.008.

Reads started on the edge side
------------------------------

While EQ joined BL and BLR, three diode loads shared the replica current, so
the joined level was two thirds of the threshold current per load. Every read
then started on the edge side, and near the threshold a no-edge read had not
settled at the clock at -40 C. The BL load is now switched off while EQ is
high, so the two BLR loads set the joined level at the threshold current.
Each BLR load has an always-on copy of the switch. This fix was later
replaced (see 'Clocked read not settled at -40 C' and 'BL load switched by
EQ').

Sense node dominated by the follower gate
-----------------------------------------

With a 3 um by 3 um photodiode junction the follower's gate was most of the
sense-node capacitance. A dark pixel lost 90 mV to the follower's gate
leakage over the integration and 250 mV more by coupling when its load turned
on. The bench photodiode is now 8 um by 8 um, and the dark pixel loses 90 mV
in all.

Comparator preamp gain at ff_hot
--------------------------------

The preamp gain fell to 2 to 5 at ff_hot, where BL sits only 0.14 V below VDD
and the input pair had 50 to 90 mV across it. Wide weak-inversion load units
in a 14 to 13 ratio of diode to cross-coupled devices and 2 um long inputs
brought it to 10.0 at ff_hot and 11.7 at tt.

Latch hysteresis
----------------

The first hold stage was a NAND latch driven straight from the latch outputs,
whose load on them depended on the held state, so the comparator kept its
previous decision for inputs up to 3.8 mV. An inverter on each latch output
before a NOR latch gives equal loads.

Row driver leakage from VBN
---------------------------

A 0.5 um long WB pass device leaked 2.9 nA from VBN per idle row at ff_hot,
because the halo implant gives the 0.13 um device the highest threshold. The
pass device is 0.13 um long, and leaks 0.24 nA at ff_hot.

Sequencer start and port name
-----------------------------

Icarus under ngspice missed a reset level that was already low at time zero,
so the outputs were undefined until the first clock edge. The reset now
starts high for 1 ns. The port ``edge`` is a reserved word in Verilog and is
written as an escaped identifier.

Slice run time
--------------

An analog clock through a bridge into the logic made the 320 us frame take
598 s for the sequencer hook-up alone, because every clock edge forced analog
time points. The logic clock is now a digital oscillator and the hook-up takes
65 s; the row lines still reach the slice through the kit's buffers.

Idle bump units leaked onto the bitline at ff_hot
-------------------------------------------------

At ff_hot the threshold read 158 mV, beyond the 150 mV limit. An idle unit's
output switch, whatever its width and length, passed 1.9 nA from BL into the
correlator, whose drain sat near ground, and 15 idle units added about 29 nA to
a threshold current of a few tens of nA. Each unit now pulls its correlator
drain to VDD through a long PMOS while EN is low, so the switch sees BL as its
source with its gate 1 V below it. An idle unit leaks 2.6 pA at ff_hot. The
replica carries an always-off copy of the pull-up on each line.

Threshold sigma over the limit
------------------------------

The first 40-seed run gave 13.1 mV against the 12 mV limit. Runs with the
kit's mismatch switched off block by block (mm_ok=0) put most of it in the
pixel: the load's current error reaches OUT multiplied by gm(load)/gm(follower),
about 2.6, because the load is in weak inversion and the narrow follower is
not. The load is now 8u by 2u (16 um^2), the follower 0.45u by 10.5u, the
replica has four followers on each input and the comparator loads are 9 um^2.
The 40-seed run then gave 8.2 mV.

Pattern lost at ff_hot
----------------------

With a 3T sense node made of the photodiode junction and the follower gate,
the conversion gain at ff_hot was half of typical and the reset device's off
current fought the photocurrent, so every edge of the step pattern was read as
flat. A 100 fF MIM capacitor now sets the sense-node capacitance, which holds
the conversion gain at ff_hot to 0.84 of typical, and the reset device is
0.15u by 1u.

Clocked read not settled at -40 C
---------------------------------

At tt and -40 C the clocked threshold lay 5 to 11 mV below the DC crossing.
When WORD and EN rose, the read unit's correlator drain, held at VDD while
idle, dumped its charge onto BL, and the diodes of its weak side had to
recharge from near zero. BL swung toward the edge side, the preamp saturated
and had not recovered at the clock. EQ now stays high for 400 ns after WORD
and EN (cycle 164 of the step in the sequencer), so the turn-on lands on the
joined lines as a common-mode step and the preamp starts the decision in its
linear range. Together with the keep-alive and the PMOS output switch below,
reads at the DC crossing plus and minus 3 mV gave the bit that DC predicts at
tt, -40 C, 1.08 V (pp), at ss_cold at 1.08 V (pp) and 1.32 V (pm), and at
ff_hot at 1.08 V (pm) and 1.32 V (mm), in hand runs of the threshold bench's
own read deck on the schematic.

Operating point at ss_cold
--------------------------

At ss_cold and -40 C the operating point of the slice failed in every
stepping method and fell back to the transient one, which drops the hold
latch's start state. A nodeset of the bias generator, a current tolerance of
1 pA and a shunt of 1e13 ohm on every node did not cure it, and a shunt of
1e11 ohm only hid it. We took the slice apart at ss, -40 C and 1.08 V. With
ideal bias lines, with ideal row drivers, and with the comparator reduced to
its loads, it still failed. It converged at once with every pixel load on, or
with the idle bump units removed, and at ss, 27 C or at tt, -40 C.

The cause was the keep-alive of the idle bumps. An idle row's followers have
no load, so their outputs float near 0.8 V and the bump's PMOS input pair
cannot pass the keep-alive current from CS into the mirror diodes. The idle
diodes and correlators then sat on femtoamps, which at ss and -40 C left
about 250 nodes without a usable conductance, and the same diodes had to
recharge from near zero at every read. Each mirror diode now has its own
keep-alive device (W=0.15u L=10u at VBP, a few nA), and the replica's bumps
have the same, so the threshold keeps its tracking. The operating point of
every corner now converges by the first stepping method in about 10 s, and
the column benches carry neither a nodeset nor a shunt.

Correlator drain held the read at ss_cold
-----------------------------------------

With EQ held across the unit's turn-on, a read at ss_cold, 1.32 V, -40 C and
sign pm still called an edge 3 mV below the DC crossing. BL rose 17 mV toward
the edge side just after EQ fell and had not come back by the clock. The
read unit's correlator drain starts at VDD, where the idle pull-up holds it,
and the NMOS output switch, whose gate is at VDD and whose source is near
VDD - 0.35 V, sat in weak inversion. The drain then came down only by the
correlator's own current and took 0.7 us. The output switch is now a stacked
PMOS pair on EN_N, which is fully on because BL is the higher side, so the
drain reaches the bitline level while EQ still joins BL and BLR. The
replica's switches follow as always-on PMOS copies.

BL load switched by EQ
----------------------

The BL load was off while EQ joined the lines, so that the two BLR loads set
the joined level at the threshold current. When EQ fell the switch turned the
load on with its gate well below its source, and BL jumped 5 to 15 mV toward
the edge side. Since EQ now stays high until the read unit is on, the joined
line already carries the unit and replica currents in three loads, which is
the level of the decision. The BL load is now always on, like the two BLR
loads, and the kick is gone.

Logic time reversal in the slice run
------------------------------------

The slice run at the tighter tolerances stopped with 'time reversal in Icarus
Shim VPI' at the first clock edge, and once at typical at the last sample of
the frame. The analog solver rejected a step after d_cosim had already run
the logic to the edge, and Icarus cannot run backwards. The slice deck now
limits the analog step to 25 ns, and the full frame ran at both tolerances
with no reversal; the d_cosim output delay is 1 ns.

Time reversal at the end of EQ
------------------------------

With EQ now falling 400 ns after WORD, the slice run at ss_cold stopped with
'time reversal in Icarus Shim VPI' at EQ's falling edge, although the step
limit was 25 ns. d_cosim runs Icarus up to the end of an analog step before
the step passes its truncation check, and a step rejected after a logic edge
must run Icarus backwards. The hook-up now carries step marks, breakpoints
0.2 ns before and 0.8 ns after every clock edge at which the sequencer's
outputs change (cycles 0, 160, 164, 177, 179 and 180 of each step), so that a
step across such an edge ends within d_cosim's 1 ns output delay. The marks
follow the sequencer's timing and must move with it. A step limit of 50 ns
cut the run time by a quarter but met reversals at the tighter tolerances,
so the 25 ns limit stayed while the tolerance bench ran the slice ten times
tighter (see 'Tolerance bench ran the whole slice twice').

Buried layer notched by the tap PCell
-------------------------------------

The first drawn column had 171 errors of rules NBL.a and NBL.b. The kit's
ntap1 PCell draws its own buried layer, which notches the one that the DRC
deck derives under a wide NWell. The script now draws the N+ well tie itself,
without a buried layer.

Bitline drawn at 484 fF
-----------------------

The first extraction gave BL 484 fF against the 20 fF estimate of the
schematic. The output switches sat at the far end of each unit, so every row
added 60 um of Metal4 to the bitline. The switches are now placed next to the
bus with 1.5 um clear around it, and BL extracts at about 67 fF.

Short Metal3 landing
--------------------

The landing of OUT15 has no lower neighbour, so its Metal3 was under the
minimum area (M3.d). Every OUT landing now has a minimum length.

Decision taken at the end of EQ
-------------------------------

The first decision bench found reads right when clocked just as EQ fell,
about 400 ns after WORD, because the transmission gate leaves BL and BLR 1 to
2 mV apart on the right side. The preamp output then differed by only 2 mV,
well inside the latch's own offset of about 15 mV, so such a clock would fail
on silicon. A clock now counts only once the preamp output has cleared 15 mV
on the right side and stays there.

Timestep too small at the latch's clock edge
--------------------------------------------

With second-order gear and a 20 ns step limit, which halved the cost of a
read, one threshold run at ss_cold, -40 C, 1.32 V and one sigma seed of the
first CI run stopped with 'timestep too small' at the comparator's clock edge,
1.75 us into the read. The same deck run again by hand did not stop. The
column benches now run such a deck once more at first-order gear, whose reads
agreed with second order to 0.02 mV, and say so in their logs. In the next CI
run both cases needed the second run and passed.

Model threshold 30 mV high with a plain sech^2 bump
---------------------------------------------------

The first characterisation fitted each bump with I0 sech^2(kappa dV / 2UT)
alone and gave a model threshold of 149.9 mV at tt against 119.3 mV on the
transistors. The sweeps ended on a floor of about 13 nA, not zero, because
each mirror diode carries its keep-alive of about 6 nA, and the plain fit
widened the bump to reach it (slope 10.9 /V against 13.4 /V for the replica).
The model's bump is now the Delbruck equation with the keep-alive added to
both diode currents, fitted for I0, kappa/2UT, its centre and the keep-alive.
The error at tt fell to 1.6 mV.

Every read paid for a cold operating point
------------------------------------------

Each clocked read began with an operating point from zero that took about
900 Newton iterations of gmin stepping, 10 to 14 s of a 30 s read. The DC run
of each bench now also solves the rows at rest, as a read starts, and writes
every node voltage, and the reads start from those as nodesets. A read's
operating point then takes about 1 s. The thresholds of two sigma seeds were
the same to 0.01 mV with and without the nodesets.

Sequencer flow on the platform's own Liberty copies
---------------------------------------------------

The platform folder of the OpenROAD flow carries an older revision of the
standard-cell Liberty than the kit, with re-characterised tables and other
footprint names, and the flow looked for its tools in an empty install folder
and ran make in its own folder, where extraction leaves files. The flow script
now takes the slow, fast and typical Liberty from the kit, passes the tools
from the path and a Python with PyYAML, and runs make from the run folder.

CI over its CPU budget
----------------------

With the model, frames, logic and flow benches added, the CI run of commit
f787e21 used 226 CPU minutes against the 200 aimed at. The column benches
(threshold, sigma, decision, range and model) took most of it, and each of
their reads simulated both extracted bump columns of the slice, although the
left column only supplies the target's L inputs. Two sigma seeds took 37 s
each without the left column's bump column and comparator against 77 s with
them. The column benches now read ip/column.sp, which keeps the target column
whole with the left column's pixels, row drivers, bias and progdiff, and the
slice benches keep both columns. The DC sweeps of the threshold search now
step 10 mV (5 mV in the decision bench, whose preamp gain is a slope). Against
the CI run of f787e21, the 48 thresholds of a threshold run at every point
moved by 0.16 mV or less, except at ss_cold, -40 C, where two signs of each
supply read 4.3 to 4.7 mV apart in either direction. There the clocked
threshold lies 3 to 4.5 mV under the DC crossing, at the edge of the +/-3 mV
confirmation, so whether the confirmation holds or bisects depends on a tenth
of a millivolt. Left out of the column benches are the left column's gate
load on its own pixel outputs and its units' kick on the bias lines, which
halves the VBNC dip (0.04 to 0.21 mV against 0.17 to 0.33 mV). The decision
time at ss_cold moved one clock cycle later, to 700.9 ns from 600.9 ns, on its
no-edge read.

Model without the read's settling at ss_cold
--------------------------------------------

At ss_cold, -40 C, 1.08 V the clocked threshold lies about 4.5 mV under the DC
crossing, so the model, which has no settling term, agrees with the
transistors to 5.8 mV there against 1.5 to 1.6 mV at tt and ff_hot. We fitted
a settling term from a transient of the bump column and comparator with the
unit already on and EQ opening as in a read: BL - BLR took a kick of 0.8 mV
and settled with an effective 335 fF, and the model's threshold moved by only
0.2 mV. In the column's own read, which turns the unit on with WORD and EN
400 ns before EQ opens, BL - BLR reaches 4 to 5 mV on the edge side 200 ns
after EQ opens and is still falling at the clock. The block transient, with
the unit on from the start, shows no such swing, so it comes with the read's
turn-on. With EN switched 400 ns before EQ opens, as in a read, the block
transient peaked at 1.7 mV and read 0.4 mV at the clock, so the unit's own
turn-on gives about a third of it. The rest lies outside the bump column and
comparator, and the part of the read's turn-on left out of that transient is
the followers turning on with WORD. A settling term that follows the read
needs those dynamics in the model, so the fitted term was left out, and the
ss_cold agreement carries the read's settling.

Once WORD turned on a whole step ahead of the read (see 'Bias line of the
pixel loads with 64 columns'), the followers no longer turn on with the read.
With the transistor threshold bisected to 0.5 mV, the clocked threshold at
ss_cold, -40 C, 1.08 V lies 0.9 mV under the DC crossing (118.25 to 118.62
against 119.37 mV), and the model agrees to 1.08 mV there (CI run of commit
27f6291). Bisected on the circuit before that change it lay 3.2 mV under.

Bias line of the pixel loads with 64 columns
--------------------------------------------

The row driver switched each row line WB between VBN and VSS, so a read put
the load gates of two whole rows onto VBN. The array bench (benches/
array_column.py), which lumps the 62 further pixel columns and 63 further bump
columns of a 64-column array onto the column's shared lines, showed the fault
on that circuit (schematic blocks, extracted bump column, 3 mV clocked
brackets):

- at tt, VBN fell from 184.1 mV to 134.8 mV at the comparator clock, and the
  threshold (sign pp) read 115.3 mV against 119.4 mV for the column alone;
- at ss_cold, VBN fell from 275.9 mV to 196.5 mV at the clock, and every read
  down to a difference of 60 mV, and a flat dark area, read as an edge.

The load gates now sit on VBN at every row, and a minimum-length switch on
WB in series at the loads' source turns the load on (ip/pixel.sp). WB is a
logic line, and the row driver has lost its VBN input. That alone was not
enough. The idle loads' source and middle nodes float up to 0.3 to 0.4 V and
the idle output to the top of the range, and when the switch closed their
charge still kicked VBN by 13.7 mV at tt and 16.5 mV at ss_cold, with a
recovery time of about 8 us at ss_cold. At the clock of the ss_cold read the
pixel outputs sat 35 mV above those of the column alone, and the threshold
search still found an edge at 104.5 mV.

WORD therefore now keeps exactly two rows on (rtl/sequencer.sv). At the end of
each read row k-1 turns off as row k+1 turns on, while row k+1 is still held in
reset, so the turn-on kick comes 19.7 us before its row is read, and the
turn-off of the other row gives its charge back as its nodes float up. In a
20 us transient of the array deck at ss_cold the swap dipped VBN by 6.2 mV,
and 16 us later it was within 0.1 mV of its rest level (1 mV without the
turn-off). The follower is then on through its own reset, so its turn-on no
longer couples into the sense node, and a dark pixel keeps about 30 mV more
of its range at the clock. Two rows of followers are on at every moment, which
adds about 0.9 uA to the slice. In the CI run of commit 27f6291, with the
later changes below, the 64-column threshold differs from the column's own by
+0.38, -0.75 and +1.50 mV at tt, ss_cold and ff_hot (0.5 mV brackets), a
flat dark area read over a whole step gives no edge at any corner, and VBN is
back within 0.05 mV of its rest level at the clock.

Replica fit hid its centre
--------------------------

The model fitted the replica line as 2 bump(x) + 2 bump(-x), which is even in
A-B, so the fit returned a centre of -13.9 mV and a slope of 15.24 /V that
matched the curve but not the cell. Each sign's pair of unit bumps is now read
at its own output switch and fitted alone. The two carry the same current
because the cell is symmetric, and at tt the fit gives 133.5 nA, 14.53 /V and
0.12 mV, against 131.9 nA, 14.48 /V and 0.42 mV for the pixel's bump.

Latch offset through the preamp at ff_hot
-----------------------------------------

Over 40 mismatch seeds at ff_hot the clocked threshold had a sigma of 7.67 mV
against 6.22 mV for the DC crossing of the preamp, and 18 seeds read 4.5 to
7.5 mV off their own crossing. The comparator alone under mismatch showed a
latch offset of 20 mV at the preamp output, which the preamp's gain of 10.4
left at 2 mV on the bitline, about 4 mV of threshold. The largest share came
from the minimum-length precharge PMOS, whose current mismatch enters while
the 5 ns clock edge turns the tail on, and the next from the 2u by 0.13u
cross-coupled NMOS. Both are now 0.5 um long, and the latch offset fell to
4.5 mV. The same 40 seeds then gave 6.22 mV clocked and DC, with no seed
4.5 mV off its crossing (doc/mismatch.rst).

Decision bench missed a latch faster than the clock edge
--------------------------------------------------------

With the resized latch the decision bench printed no time at ff_hot. The
latch's resolution was taken from the clock's midpoint to the first output
falling through half the supply, and the new latch falls 0.04 ns before the
clock reaches its midpoint. The fall is now looked for from the clock's 10%
point, so the resolution can be slightly negative.

Tolerance bench ran the whole slice twice
-----------------------------------------

The tolerance row was judged by two 320 us slice runs, one at the slice
deck's own tolerances, which repeated the slice bench at tt, and one ten
times tighter. Together they took 48 of the 248 CPU minutes of a clean-clone
CI run. The bench (slice_tol) now reads the 15 judged pixels of the step
pattern as T, U and L triples in row 8 of the column deck, at each corner's
dark level less its drops, clocked and sampled as the sequencer does. It reads
them at the slice deck's own .option line and with reltol, abstol and vntol
ten times tighter, as two ngspice processes side by side, in about 6 CPU
minutes. Once no run took the slice ten times tighter, the slice's step limit
went back to 50 ns, the clock's half period: at tt, ss_cold and ff_hot the
slice then gave the same bits and the same power to 0.0001 uW in 10 to 11 CPU
minutes against 16 to 17. A slice run at ten times tighter tolerances needs
25 ns again.

Start-up from an operating point
--------------------------------

The start-up transient began from an operating point of the whole deck with
both ramped supplies at 0 V, and a failed operating point would have fallen
back to a transient one that chose the bias generator's first state. The
ramps now start dead (uic), every node at 0 V, and only the running reference
keeps its own operating point. settle_us stayed at 8.22, 9.55 and 6.89 us at
tt, ss_cold and ff_hot on the circuit before the array work.

Gate leakage of 64 replicas on A and B
--------------------------------------

With the row swap in place the array bench still missed its row at ff_hot:
the 64-column threshold read 121.17 mV against 118.55 mV for the column
alone. An operating point of both decks at ff_hot showed why. The gates of
the further columns' replica followers, 252 of 0.43u by 10u on each of A and
B, draw about 12 nA each at 85 C, and progdiff makes A and B through
resistors. The leakage of B flows through R2 and raised A - B by 2.8 mV. The
output branch of progdiff now uses 20 kohm units in place of 40 kohm, with
the same ratio, so it carries 1 uA and the error halves. The array bench at
ff_hot then gave 120.02 against 118.52 mV (1.5 mV), and the progdiff loop
kept 75.6 to 80.7 degrees of phase margin and 59.7 to 62.9 dB of loop gain.
The rest of the shift comes from leakage into VBN and VBP, which raised them
by 3.6 and 7.6 mV in the array deck.

Start-up bench's operating point at ss_cold
-------------------------------------------

With the pixel loads of every row now on VBN, the start-up bench loads VBN
with the gates of the slice's 128 load devices in place of 16. At ss_cold its
operating point, which gives the running reference's final values, then
failed every stepping method and fell back to a transient one; signoff notes
this for the startup bench. The same deck with 16 or 32 load devices
converged by gmin stepping, and gave the running tail current and A-B as
208.67 nA and 119.884 mV, against 208.70 nA and 119.884 mV from the fallback.
The ramps themselves start dead (uic) and use no operating point. Nodesets on
the dead copies, more gmin and source steps, noopiter and one wide device in
place of many did not make the 128-device deck converge. The bench keeps the
true load and the fallback, because its values agree with a converged point to
0.02%, and a dead reference still prints no figure.

Array deck's operating point at ss_cold
---------------------------------------

The array deck, with its lumped further columns, is harder to solve than the
column's. At ss_cold its operating point from nothing failed every stepping
method, and so did one read that started from nodesets of the column's own
point at rest. That read's transient fallback went unnoticed in the first CI
run of the bench, and so did the same fallback in the read over a whole step,
which then started with VBN 12 mV high and read a flat area as an edge. The
bench now solves the array deck at rest once, from the column's nodesets,
and starts every read and the step from that point, and a run whose
operating point falls back to a transient one fails.

Bias of a 64-column array
-------------------------

With the loads of 64 columns on its lines (4096 pixel load gates on VBN, the
tails and keep-alives of about 2300 bumps on VBP, 64 replicas on A and B),
the bias generator's few hundred nA and the 10 pF on VBN took 222 to 251 us
to settle the tail current within 2% after a 1 us ramp (the review of the
array work). The generator now sends its currents to every column on PB, NB
and NBC, and each column has its own diodes on VBN, VBNC and VBP
(ip/colbias.sp), so each line's current and strength grow with the columns
that load it, and each column's diodes carry its own gate leakage. VBN has no
capacitor: the column diodes bring it back from a row swap within the step.

In the first cut the column's feeds were short devices (W=2.5u L=2u, and a
W=2u L=2u sink for VBP) against the core's long units (1u by 4u, 2u by 4u).
Their thresholds differ from the long units' by the reverse short-channel
effect, and the tail current came out at 205 nA at tt against the 300 nA
that the ratio asks for. The feeds are now copies of the core's own unit
devices, the VBP sink with the core's cascode, so every ratio is one of
equal devices: the array start-up bench then read a tail of 306 nA at tt.
In the same first cut the slice's start-up at ss_cold took about 19.5 us,
just inside its row; with the unit feeds it takes 15 us (one run of the bench
at ss_cold by signoff sim; the bench's step limit is 1 us), and a hand run of
the same deck showed the tail current and A-B coming within 2% at about the
same time. In the CI of commit 27f6291, before the column bias, it took 10 us.
Each line is now charged by its own columns' currents, 50 to 150 nA a column, so a
slice of two columns charges the fixed 2 pF on VBP and on VBNC with less
current than before; the row keeps about 5 us of margin at ss_cold.

Array start-up reference from a transient operating point
---------------------------------------------------------

The first array start-up deck took its reference from the operating point of
a copy on a steady supply. At ss_cold that point, with the loads of 64
columns, converged only by ngspice's transient fallback, and its tail current
was 120 nA where the ramped copies settled at 107.25 nA, 12% away, so no ramp
could come within 2% of it. The running copy is now simulated with the ramps
from the same dead start, and its state at the end of the run (100 us after
the slow ramp ends) is the reference; the bench prints nothing unless that
copy moved less than 0.1% between 1 ms and the end.

Decision from WORD at ss_cold
-----------------------------

The decision row counts from WORD, so the bench's second set of reads turns
the read rows' WORD on with EN from their point at rest with the loads off.
That point, with no row's WORD on, fell to ngspice's transient fallback at
ss_cold, and so did most variants: nodesets of the read rows taken from an
idle row, held rows, reset on or off; in all, 9 of 14 hand runs of held rows
and nodesets at ss_cold. The fallback's point was wrong where it mattered:
the floating load-stack nodes of idle pixels sat at 0.21 V against 0.39 V in
a converged point. The bench now keeps two rows far from the read (rows 0 and
1) on, as the sequencer always keeps two rows on, drops the nodesets of every
row whose WORD differs from the point it starts from, and adds rshunt=1e16 to
these runs' options: 1e-16 S from every node to ground, four orders below the
1e-12 S that ngspice's gmin already puts across each junction. Every run of
these reads fails where its operating point needed the transient fallback.

KLU for the column decks
------------------------

ngspice's KLU solver was tried on a decision read of the column to cut CI's
CPU time. It stopped with 'out of memory' after warning that KLU cannot create
the matrix element a nodeset needs, and every column read starts from
nodesets, so the decks keep ngspice's default solver.

Tolerance bench on triples instead of the slice
-----------------------------------------------

The triple reads that replaced the two slice runs (see 'Tolerance bench ran
the whole slice twice') did not measure what the tolerance row says: no
sequencer, no row swap, no integration, each pixel from rest at least 40 mV
from the decision contour, and the column's own step limit. slice_tol runs the
whole slice again, twice side by side at tt, at the deck's own .option line
and ten times tighter, both at the deck's own 50 ns step limit. An earlier
draft of this bench ran both at 25 ns after its tight run stopped on a time
reversal in d_cosim at 50 ns; on the landed circuit a hand run of the tight
deck at 50 ns completed and read the same 15 bits as the slice bench. The two
runs took 10.8 and 16.2 CPU minutes in one run of the bench at tt, against
about 6 for the triples; the CPU figure in the README is from a CI run with
them.

Sense-node range on one wrong DC point
--------------------------------------

The first clean-clone CI run with the column bias (commit 951104c) printed no
span at ss_cold. The range bench's nested DC sweep walks T down in 20 mV
levels, and at the 160 mV level one point of the sweep, at a difference of
100 mV, settled on a bitline difference of +12.2 mV where its neighbours gave
-19.0 and -6.1 mV, so that sweep crossed zero three times and DC called the
level bad. The clocked reads that confirm the first bad level read no edge at
90 mV and an edge at 150 mV, as at every other level, and the bench stopped
on the disagreement. Points at the start of other levels' sweeps also
settled away from their neighbours, far from the crossing. The bench now
judges each level that DC calls bad by those two clocked reads: a level whose
reads put the threshold between the limits is good, and the walk goes on to
the next level that DC calls bad, at most three times. It prints how many
levels the clocked reads overruled, and the span still ends at the last level
confirmed by a clocked threshold.

Unit too large for its pixel
----------------------------

The bump unit was drawn 20 x 76 um against the 20 x 16 um that the plan sets
aside beside a 20 um pixel (review R27). Three 0.15u x 10u keep-alive devices
a bump took 11 um of a row each, every device was its own PCell with taps at
both ends of its row, and the gate areas that the matching budget asked for
(mirror diodes and correlators of 8 um^2) came to about 140 um^2 a unit with
dummies. The keep-alives are now 1u x 1u devices on their own bias line VBK,
which ten copies of the same device set from about 60 nA of the column's
VBNC (ip/keepalive.sp); the mirror diodes and correlators are halved to 4u x
1u and 2u x 1u, with their W/L ratio kept; the tail's two bias units are drawn
as one 4u x 2u finger; fingers share diffusions, and one unit stacks four rows
across 20 um with its buses over the devices. The unit is 20 x 15.41 um. Over
40 paired seeds at tt on the schematic column the resize moved the threshold
sigma from 7.23 to 7.63 mV (doc/mismatch.rst).

Unit rows stacked over their own gate contacts
----------------------------------------------

The first unit drawn at the pitch had 488 GatPoly spacing errors, contact bars
and Metal1 spacing errors between its rows. The script took each row's height
from the tracks and gate contacts that it routed, and the gate contacts of the
mirror diodes and dummies, which join their own diffusion in Metal1 and carry
no track, were left out of it, so the next row sat over them. A row's extent
is now taken from its drawn Activ, GatPoly and Metal1 as well as its tracks.

pSD gap between stacked PMOS rows
---------------------------------

In the dummy unit, whose rows carry few tracks, the pSD of the input pair row
and of the keep-alive row above it were 0.21 um apart, under the 0.31 um of
pSD.b. Stacked PMOS rows now share one pSD, as they share one NWell.

Narrow strips under Metal1's least area
---------------------------------------

The shared diffusion of the two output switches (0.5 um wide) and the strips
of the 0.15 um COR pull-up left Metal1 shapes of 0.08 um^2 against the 0.09
um^2 of M1.d. Every strip of a finger narrower than 0.6 um gets Metal1 0.21 um
wide and 0.45 um long.

Replica inputs shorted on a shared port height
----------------------------------------------

The first LVS of the new column found RA and RB of the replica on one net.
The unit's T and L ports share one Metal4 height, so that a column's pixel
output on its right edge meets the next column's left input, and in the
replica's units T is RA while L is RB, both led left to their Metal5 lines on
that one height. The replica's units carry L on a height of its own.

Enable switch with room for one track
-------------------------------------

With the enable switch 0.5 um wide, its two strips left room for one Metal2
track, and the tail node and the pair's common source of the right bump both
needed it, so the row could not be routed. The switch is 1 um wide: its drop
at the tail's 0.6 uA is halved, and the two switches of a unit add about 1 fF to its EN_N.

Operating points at ss_cold on the redrawn column
-------------------------------------------------

The first benches on the redrawn column failed at ss_cold: the threshold
bench's DC sweep at -40 C and 1.08 V crossed zero three times, the decision
bench's rest point with WORD on converged only by the transient fallback
(which the bench refuses), and the start-up bench's running reference failed
every stepping method and then its transient fallback too. The same column
drawn before converged at these points. By hand, the threshold bench's rest
point on the new extraction failed; it converged with the schematic column,
with the same schematic split into the layout's fingers, and with the
extraction after small changes: its wire capacitors removed (they carry no
DC current), or the extractor's pre-layout flag set (it changes only the
devices' overlap lengths). The solver's path, not the circuit, decided. A
shunt of 1e12 ohm moved only nodes that carry femtoamps: the middle node of each unit's stacked output
switch and the idle pixels' follower outputs and load nodes, as before the
redraw. The column benches, the model bench, the stability deck and the
start-up decks now carry a shunt of 1e15 ohm on every node (1 fA a volt).
By hand, with it the threshold bench's sweep, the decision bench's DC sweep
and the start-up deck's running reference each converged by the first
stepping method, and the threshold bench met its row at all four points of
ss_cold;
1e16 ohm (the decision bench's own shunt before) did not cure the decision
sweep. A first fix also allowed 1000 Newton iterations a step (itl1=1000,
against ngspice's 100). It converged the threshold sweep but not the decision
sweep, and it cost more than it saved: the threshold bench at tt took 442 CPU
seconds with neither setting, 690 with the iteration limit alone and 771 with
both (467 at ss_cold with the shunt alone), and the first clean CI with both
used 237 CPU minutes. It was taken out. The slice deck carries neither:
it ran at tt and ss_cold without them. A shunt of
1e14 ohm moved the switches' middle nodes by 134 mV, the idle pixels' load
nodes by 16 mV, and BL and BLR by 0.2 uV, at the threshold bench's point at
rest (ss_cold, -40 C, 1.08 V).

Standby current at ff_hot
-------------------------

The standby row asks for at most 50 nA at ff_hot. The standby bench (whole
slice, rows idle and dark, PD high) gives 2498 nA there, 72 nA at tt and under
5 nA at ss_cold, where it is still falling after 200 us. The lv devices leak
at 85 C whether their bias is on or off: an off lv NMOS about 0.6 to 1.9 nA
per um of width at minimum length and about 12 nA per um at 0.5 to 1 um, an
lv PMOS 4.3 nA per um at minimum length and 0.19 nA per um at 1 um, and NMOS
gate tunnelling about 5 nA per um^2 at 1.32 V. Split by block at ff_hot
(outside CI, one standby run with each block's supply read apart):

.. list-table::
   :header-rows: 1

   * - block
     - ff_hot
     - tt
   * - bump column, each (correlators under the COR pull-up about 490 nA,
       replica follower loads about 277 nA)
     - 908 nA
     - 24.8 nA
   * - 16 row drivers
     - 294 nA
     - 4.7 nA
   * - progdiff (its output NMOS off at 1.27 V, about 100 nA)
     - 121 nA
     - 7.3 nA
   * - comparator, each
     - 101.5 nA
     - 2.6 nA
   * - 32 pixels
     - 36 nA
     - 4.2 nA
   * - biasgen
     - 20.9 nA
     - 0.6 nA

We made three attempts, each run as the standby bench at ff_hot:

1. The bias lines clamped (PB and VBP to VDD, NB, NBC, VBN and VBNC to VSS)
   with the start-up's kick held high and its pull-down opened. XMS1 and XMS3
   then drew about 25 nA of gate current, so kick is now held low, with the
   path of its hold device XMS4 opened and run held low.
2. progdiff's VREF divider opened at its foot and its OTA output clamped to
   VSS, so its output branch carries no current in standby. The reference
   then supplies 6 nA at ff_hot, against 0.5 uA while the divider runs.
3. The comparator's preamp tail switched off at its sources: with VBN parked
   at VSS the four tail units still leaked 213 nA, and the comparator's
   standby current fell from 311 to 101.5 nA each.

The slice stays at 2498 nA. With every block outside the bump column at zero
it would still draw 1.8 uA, in the two drawn bump columns, whose units and
replica have no power-down of their own. Meeting 50 nA needs a foot switch in
each unit and on the replica's loads, with new ports and a redrawn column, so
the row stays in signoff/pending with its figure.

A fourth attempt switched the supply itself, and was taken out again (commits
c1e32ba and e05832f, reverted). A PMOS header (a block of its own, gate on PD)
fed each column and the bias from a shared switched rail and the 16 row
drivers from a rail of their own, an NMOS on PD held EDGE low, and the bump
column was unchanged. The standby bench then gave, at ff_hot:

* 7.6 nA with thick-oxide headers (sg13_hv_pmos 40u by 0.45u), 1.5 nA of it
  through the headers and 6.1 nA from the reference through progdiff's
  open divider foot (0.84 nA at tt, 0.08 nA at ss_cold, wake-up 5.9, 8.2 and
  16 us);
* 20.6 nA with lv headers of 24u by 1u (wake-up 5.9 us).

Both met the row, but both broke the benches at ss_cold. The header's 600 ohm
leaves the switched rail soft, and at -40 C and 1.08 V the column's operating
points and DC sweeps needed two to three times as many gmin and source
stepping runs. The CI run of c1e32ba took 69 minutes and 395 CPU minutes
against 44 and 302, the range bench's DC sweep at ss_cold took 24 minutes
against about 1, the tolerance bench ran past its 30-minute time-out, and the
model's agreement at 180 mV and ss_cold fell to 12.8 mV (row model_180, 10
mV). With the lv header the model bench at ss_cold, run alone, gave 4.7 mV at
120 mV against 0.6 mV before, and its DC sweep at 180 mV crossed zero three
times, so the figure was not measured. By hand the decision bench's rest
point and sweep at ss_cold took 29 s with no header, 27 s with lv headers of
minimum length (a stiff rail, but 170 nA of leakage each) and over 10 minutes
with thick-oxide headers on both rails; run side by side under the same load,
the minimum-length header took 37 s and the 24u by 1u header 140 s.
The clocked thresholds at ss_cold also moved by about 5 mV, which points to
the latch's current pulling the soft rail during the read.

The fix this needs is a stiff switched rail: a decoupling capacitor on each
rail and a header wide enough to hold the comparator's pulse, with its
leakage kept within the 50 nA. It has not been built, so the row stays in
signoff/pending.

Fault patch out of date
-----------------------

A change of two comments in progdiff (on the tap switches and the GATE clamp)
left the planted tap-swap fault's patch with context lines that no longer
matched, so CI could not apply it and failed on the faults check. The patch
was taken again against progdiff as it now reads. Every patch in tests/faults
must be checked with ``patch --dry-run`` after any edit of the file it patches,
comments included.
