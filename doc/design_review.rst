Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it. A second reading added
two cases about the benches (S1 and S2). The first cut of the whole slice was
then reviewed by reading its netlists, benches and notes and one read
transient (R14 to R20). The built specification was reviewed in the same way
and by runs named in each row (R21 to R28), and so was the array work (R29 to
R33). R22 and R27 were closed by the redrawn unit. Each fault below is listed with the
fix now in the circuit or bench and the figure or run that covers it. No limit
of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pixel load gated straight by WORD sits in triode at ss_cold, so the
       follower gain falls 11 to 17% at the bottom of the range.
     - serious
     - The load is two stacks of two 4u by 1u bias units, saturated, whose
       gates sit on VBN, with a row switch at its source on WB (see R21).
     - range (span_mv at ss_cold); threshold at 1.08 V
   * - R2
     - An NMOS-input preamp under PMOS diode loads has little tail headroom at
       ss_cold, so its gain and the decision time collapse.
     - serious
     - Wide diode loads (W/L 4), a weak-inversion input pair (W=8u L=2u). The
       decision bench prints the preamp tail's drain-source voltage and gain.
     - decision (time_ns, ptail_vds_mv, preamp_gain) at every corner
   * - R3
     - A replica at a fixed common mode does not share the pixels' tail
       headroom, so a dark one-axis step can read as an edge at 85 C.
     - serious
     - progdiff makes A and B from VDD, and they pass through followers built
       as the pixel's. The follower is 0.43u by 10u so that its VGS leaves
       the bump tail close to 4 UT; the threshold bench prints the flat dark
       pixel's tail VDS. The pattern holds the dark one-axis case.
     - threshold (tail_vds_mv); slice (row 1 of the pattern) at every corner
   * - R4
     - With mixed signs of T-U and T-L the three nodes span twice the
       difference, and a mid-range sweep runs a node into the rail.
     - serious
     - The highest node of the triple sits at the reset level, every node
       within 340 mV of it, and the difference is swept from 60 to 170 mV. A
       sweep that brackets no crossing prints no figure.
     - threshold (four values), unit test of the crossing search
   * - R5
     - The bump unit needs EN_N and the sequencer made only EN, so idle units
       would float half on the bitline.
     - serious
     - rowdrv makes EN_OUT and EN_N from EN, with WB and the reset buffer.
     - slice (15 idle units on BL); threshold at ff_hot
   * - R6
     - The span was budgeted down to T alone, but U and L sit lower still.
     - serious
     - The span runs from the reset level to the lowest node of the last good
       triple; the bump mirror diodes are wide (W=4u L=2u).
     - range at ss_cold
   * - R7
     - At 1 um^2 gates the mismatch sum came to 12.4 mV before any
       systematic term.
     - serious
     - Follower 4.7 um^2 and load 16 um^2, bump devices 4 to 8 um^2,
       comparator loads 9 um^2, preamp inputs 16 um^2.
       The replica is two unit bumps a bump and the BLR load two unit
       instances, never m=.
     - sigma (40 seeds at tt)
   * - R8
     - A fixed replica common mode fits neither ss_cold nor ff_hot, and its
       own tail lost headroom at ss_cold.
     - serious
     - As R3; the replica's tails sit behind always-on copies of the EN
       switch.
     - threshold at every corner; startup; stability
   * - R9
     - One WORD line both turns on a follower and joins its bump unit, so
       row k-1 would add its own unit to the bitline.
     - serious
     - WORD goes to rows k and k-1, EN to row k alone. EQ joins BL and BLR
       between reads.
     - slice (pattern bits); decision (time from WORD)
   * - R10
     - The mismatch split left out the mirror diodes, the follower load and
       the latch.
     - serious
     - Every device is in the split and sized for it; the preamp gain is at
       least 10.
     - sigma; decision prints preamp_gain
   * - R11
     - The plan's count of transients came to 5 to 10 hours of CPU, and the
       range bench alone would pass the 30-minute time-out.
     - serious
     - Counts per bench run: a DC sweep of the column finds each crossing and
       clocked reads confirm it, with a fixed cap on reads a run. The slice's
       logic clock is a digital oscillator, which cut the frame from 598 s to
       65 s for the hook-up alone. Reads start from nodesets of the rows at
       rest, and the column benches leave out the left column's bump column
       and comparator (Design failures, 'CI over its CPU budget'). A
       clean-clone run of commit 1957dd4 still used 248 CPU minutes; the
       tolerance bench now reads the pattern's triples in the column, and the
       slice's step limit is the clock's half period (Design failures,
       'Tolerance bench ran the whole slice twice').
     - the CI run's own time, recorded in the README (commit 27f6291: 24
       minutes on 8 cores, 156 CPU minutes, the array bench included)
   * - R12
     - An idle bump's mirror diodes decay between reads, so the no-edge side
       is late at ss_cold.
     - serious
     - A keep-alive PMOS of about 5 nA a bump (W=0.15u L=10u at VBP) and a
       tail of two bias units (0.6 uA, the upper bound of the architecture
       plan's starting sizes), because with
       one unit the read had not settled at -40 C. The output switch is a
       stack of two, and an idle unit's correlator drain is held at VDD so
       that the switch does not leak.
     - decision at ss_cold (thr-20 mV); threshold at ff_hot
   * - R13
     - A single-stage OTA at 1 uA leaves a 1 to 2% loop error in dVp.
     - moderate
     - Loop gain of at least 50 dB; the stability bench prints it.
     - stability (pm_deg, loop_gain_db) at every corner
   * - S1
     - The start-up row passes a bias generator that never starts: a dead
       circuit is within 2% of its own final values at once.
     - serious
     - The startup bench takes its final values from the running operating
       point at the same corner and prints no figure unless both the tail
       current and A-B end within 2% of them.
     - startup at every corner
   * - S2
     - The clocked and DC thresholds can disagree at ss_cold, and two
       confirming reads cannot bisect, so a DC figure inside the limits
       could stand for a clocked threshold outside them.
     - serious
     - The confirming reads are clocked 1.7 us after WORD, as the sequencer
       does. Where they disagree with DC, the search widens by 12 mV and
       bisects to 3 mV with at most five reads a sign case, and prints the
       clocked threshold. An unresolved search prints no figure. The
       comparator's BL load was also switched off while EQ was high, which
       R14 has since replaced.
     - threshold and sigma at every corner; unit tests of the search
   * - R14
     - At tt, -40 C the clocked threshold lay 5 to 11 mV below the DC
       crossing, and 10 to 19 mV below it at ss_cold: the read unit's
       correlator drain kicked BL when WORD and EN rose, the preamp
       saturated, and the read had not settled at the clock.
     - serious
     - EQ stays high 400 ns after WORD and EN (sequencer cycle 164), so the
       turn-on lands on the joined lines and the preamp starts linear. Each
       mirror diode has its own keep-alive, the output switch is a PMOS pair
       on EN_N, and the BL load is always on (design-failures notes 'Clocked
       read not settled at -40 C', 'Correlator drain held the read at
       ss_cold', 'BL load switched by EQ').
     - threshold, which prints the clocked threshold, the DC crossing and
       their difference for each sign at every corner point; decision
   * - R15
     - The decision figure was the fixed clock instant, with overdrive taken
       about the DC crossing and sign pp alone.
     - serious
     - The overdrive is taken about the clocked threshold. The comparator is
       clocked repeatedly in one read a side, and the earliest clock after
       which every decision is right, plus the latch's resolution, is
       time_ns, printed with its margin to the sequencer's clock instant.
     - decision at every corner, ss_cold included
   * - R16
     - The slice's operating point at ss, -40 C failed every stepping
       method, so threshold, decision and range printed nothing there.
     - serious
     - Cause found: idle bumps fed only through input pairs whose gates float
       high sat on femtoamps. The keep-alive now feeds each mirror diode, and
       the benches carry no nodeset and no shunt (design-failures note
       'Operating point at ss_cold').
     - threshold, decision and range at ss_cold
   * - R17
     - The step pattern could not see the threshold: every no-edge row had a
       zero difference and every edge was 210 mV on both axes.
     - serious
     - The pattern has edges of 180/180 mV and no-edges of 60/60 and
       180/35 mV on both axes and in both signs, checked against each
       corner's conversion gain and temperature so that every difference
       stays outside 80 to 160 mV and every pixel 40 mV from the contour.
       The one-axis, dark and flat cases are kept.
     - slice (pattern at every corner, function_tt)
   * - R18
     - Followers of 10.5 um and mirrors of 16 and 20 um were longer than the
       kit's PCells and model range.
     - serious
     - The pixel and replica followers are 0.43u by 10u; the longer progdiff
       and start-up devices are series stacks of two.
     - lvs of the drawn column; sigma and threshold rerun
   * - R19
     - Switching WB of two rows onto VBN dipped it 3.5 mV for 2 us at every
       read, moving the preamp tails and replica loads.
     - moderate
     - The bias generator has a second output, VBNC, with its own diode and
       2 pF, for the preamp tails and the replica's loads; only the row lines
       switch onto VBN. For the 64-column array the row lines will need a
       driver of their own, because the dip on VBN grows with the columns.
     - decision prints the dip of the VBNC line during the read
   * - R20
     - The tail drain-source voltage was read at the pp crossing, not for a
       flat dark pixel; startup and stability loaded A and B with followers
       that were not the replica's; the README mixed runs.
     - moderate
     - threshold prints the flat dark pixel's tail VDS; startup and
       stability load A and B with two whole bump columns, each with its
       replica and idle units, and each replica line with the comparator's
       two diode loads; every figure in the README comes from one named
       run.
     - threshold (tail_vds_mv); startup; stability; the README table
   * - R21
     - Two rows' load gates switched onto VBN by a read: with 64 columns VBN
       fell 49 mV at tt and 79 mV at ss_cold at the clock, and at ss_cold a
       flat dark area read as an edge.
     - serious
     - The load gates stay on VBN and a switch on WB at the load's source
       turns the load on; WB is a logic line. WORD keeps two rows on and
       moves one row at the end of each read, so a row turns on in reset a
       step before it is read, against another row's turn-off (design-failures
       note 'Bias line of the pixel loads with 64 columns').
     - array (threshold of 64 columns less the column's alone within 2 mV,
       flat dark area read as no edge, VBN at the clock) at every corner;
       the array bench on the old circuit, recorded in the note
   * - R22
     - Matched pairs of the drawn unit (input pair, correlator tops and
       bottoms) conduct in opposite directions.
     - serious for silicon
     - Each input device and each mirror diode is two fingers around its own
       drain, so each device of the pair conducts one finger each way on one
       shared source; the correlator tops and bottoms of a bump each conduct
       in one direction (the right bump mirrored whole). The script's table
       PAIRS states each arrangement and the script prints it.
     - lvs of the drawn column (bumpcol, CI); the script's table, read
   * - R23
     - The threshold bench returned the DC crossing whenever the clocked reads
       at plus and minus 3 mV agreed, and the model agreement was quoted finer
       than that.
     - moderate
     - threshold prints the clocked bracket (low and high) beside each value,
       and the documents give such figures as within 3 mV. The model and
       array benches bisect the clocked bracket to 0.5 mV.
     - threshold, model and array at every corner; unit tests of the search
   * - R24
     - The frames reference called a pixel an edge when both differences
       exceeded 120 mV, which is not the bump rule.
     - moderate
     - The reference is the contour of the bump rule at the corner's
       temperature; pixels within 5 mV of it are not judged, and every miss
       is listed.
     - frames at every corner; unit tests at -40, 27 and 85 C
   * - R25
     - The sigma figure rested on 40 samples, whose estimate scatters by
       about 11%.
     - moderate
     - make mismatch runs sigma over 200 seeds at tt and 40 at ss_cold and
       ff_hot on the extracted column and reports each with its 95% interval,
       clocked and DC apart (doc/mismatch.rst).
     - sigma in CI (40 seeds); the recorded campaign
   * - R26
     - The replica fit, even in A-B, could not identify its centre.
     - minor
     - Each sign's pair of unit bumps is read at its own output switch and
       fitted alone; the B-A bumps take the centre with its sign turned.
     - model at every corner; unit tests of the fit
   * - R27
     - The unit is drawn 20 x 76 um against the 20 x 16 um beside a 20 um
       pixel.
     - serious for the array
     - The unit is 20.00 x 15.41 um and the column 20.00 x 416.08 um: 1u x
       1u keep-alives on their own line VBK (ip/keepalive.sp), mirror
       diodes and correlators at half their gate area, fingers sharing
       diffusions, four rows across the width and the buses over the
       devices (Design failures, 'Unit too large for its pixel').
     - the layout script's printed sizes; threshold sigma over 200 seeds on
       the extracted column, 7.55 mV at tt (make mismatch, doc/mismatch.rst);
       every row in CI on the new extraction
   * - R28
     - At ff_hot the clocked sigma was 7.67 mV against 6.22 mV for the DC
       crossing, from the latch's offset through a preamp gain of 10.5.
     - moderate
     - The latch's precharge PMOS and cross-coupled NMOS are 0.5 um long,
       which cut its offset from 20 to 4.5 mV at the preamp output.
     - 40 seeds of sigma at ff_hot before and after (doc/mismatch.rst);
       decision and threshold at every corner
   * - R29
     - The bias generator's few hundred nA slewed the lines of a 64-column
       array (4096 pixel load gates on VBN, about 2300 bumps on VBP, 64
       replicas on A and B): with those loads the tail current settled
       within 2% only 222 to 251 us after a 1 us ramp.
     - serious
     - Each column has its own diodes on VBP, VBN and VBNC (ip/colbias.sp),
       fed by copies of the core's unit devices on PB, NB and NBC, so every
       line's current grows with its columns; the 10 pF on VBN is gone. The
       array start-up bench loads the lines with every block of 64 columns
       and its running reference likewise (Design failures, 'Bias of a
       64-column array').
     - array_startup (a row of the project's own, at most 20 us) at every
       corner; startup on the slice as before; sigma on the new bias
   * - R30
     - Gate leakage of 64 columns on VBP took up to 11% of the tail current
       at ff_hot, which no bench showed.
     - moderate
     - Each column's VBP diode carries its own column's leakage (R29). The
       array bench prints the target column's tail current at rest in the
       array and alone, from a copy of the tail's two units at each deck's
       VDD and VBP.
     - array (tail_shift_pct, row array_tail within 2%) at every corner
   * - R31
     - The tolerance row no longer ran the whole slice.
     - serious for the record
     - slice_tol runs the whole slice deck at tt twice side by side, at its
       own .option line and with reltol, abstol and vntol ten times tighter,
       both at the deck's own 50 ns step limit, and prints the bits that
       moved and each run's wrong bits.
     - slice_tol (the locked row tolerance) at tt; unit tests of the deck
       and the bit comparison
   * - R32
     - The decision was timed from EN with WORD on a step ahead, while the
       row counts from WORD.
     - serious for the record
     - The decision bench also reads with the target and upper rows' WORD
       rising with EN from a point at rest with their loads off (two rows
       far from the read hold WORD on, as the sequencer always keeps two
       rows on), and time_ns counts from there; the sequencer's figure from
       EN stays beside it as time_en_ns (Design failures, 'Decision from
       WORD at ss_cold').
     - decision (the locked row decision_time) at every corner; unit tests
       of the rows, the point at rest and the timing
   * - R33
     - The array rows never saw the row swap near the threshold, and VBN at
       the clock was printed but not judged; the README, datasheet and
       pixel netlist said that no read moves load gate charge onto a bias
       line; sign pp was described two ways; the datasheet's 200-seed sigma
       came from no commit.
     - moderate
     - The array bench reads both ends of its clocked bracket over a whole
       step from the row swap, and rows of the project's own judge them
       (array_step) and VBN at the clock less VBN before the swap within
       1 mV (array_vbn). The kick of the swap on VBN is stated where the
       claim was. Sign pp (T darker than both neighbours) is described one
       way in the benches, model bench, datasheet and mismatch notes. The
       200-seed campaign was run again on the landed circuit and the
       datasheet quotes that run (doc/mismatch.rst).
     - array (array_step, array_vbn) at every corner; make mismatch,
       outside CI
