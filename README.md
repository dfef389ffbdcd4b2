# sawgrass-edge

sawgrass-edge is the in-pixel edge-detection column of a CMOS vision sensor on IHP SG13G2 at 1.2 V. Each 3T pixel feeds a subthreshold bump unit that compares the target pixel T with its upper neighbour U and its left neighbour L. The two bump currents of the selected pixel sum on the column bitline, and a clocked comparator declares an edge when that sum falls below the current of a replica bump pair. The replica sees a programmed difference, a ratio of rppd resistors applied to a 0.6 V reference, so the 120 mV edge threshold follows UT and process without trim.

```
 VREF --> progdiff --A,B--> replica (2 followers, 4 unit bumps) --BLR--+
                                                                       |       CCLK
 pixel(r-1) --OUT--+                                                   v        |
 pixel(r)   --OUT--+--> bump unit(r) --BL (16 units)--------------> comparator --> EDGE
 left col(r) -OUT--+                                     (loads, EQ, preamp, latch, hold)
 biasgen --VBP,VBN--> tails, loads, progdiff       sequencer --> rowdrv --> WB, EN, EN_N, RST_N
```

The edge rule is that of the bump circuit edge detector ("Image Edge Detector Based on a Bump Circuit and the Neighbor Pixels", Oh, Lee and Cho, Journal of the Institute of Electronics and Information Engineers, vol. 50, no. 7, 2013, section II.2): a pixel is an edge when both of its differences are large, so a step along one axis alone is never an edge.

## Blocks

| block | file | ports | content |
|---|---|---|---|
| pixel | ip/pixel.sp | SN OUT RST_N WB VDD VSS | PMOS hard reset, NMOS follower (0.43u/10u), NMOS load (two stacks of 4u/1u) on the row line WB, 100 fF MIM on the sense node |
| rowdrv | ip/rowdrv.sp | WORD EN RST_IN WB EN_OUT EN_N RST_N VBN VDD VSS | WB switched between VBN and VSS, EN and its complement, reset buffer |
| bump | ip/bump.sp | IN1 IN2 COR EN_N VBP VDD VSS | Delbruck bump: gated tail of two bias units, PMOS pair, NMOS mirror diodes each with a keep-alive of a few nA, split correlator |
| bumpunit | ip/bumpunit.sp | T U L EN EN_N BL VBP VDD VSS | two bumps (T-U, T-L), a stacked PMOS output switch on EN_N and an idle pull-up of the correlator drain |
| replica | ip/replica.sp | A B BLR VBP VBN VDD VSS | four pixel followers on each of A and B, two bumps of two unit bumps each |
| bumpcol | ip/bumpcol.sp | OUT[0:15] LIN[0:15] EN[0:15] EN_N[0:15] A B BL BLR VBP VBN VDD VSS | 16 bump units and the replica at the foot; the drawn block (layout/bumpcol.py) |
| comparator | ip/comparator.sp | BL BLR EQ CLK EDGE VBN VDD VSS | always-on diode loads (one on BL, two on BLR), EQ switch, preamp, StrongARM latch, SR hold |
| biasgen | ip/biasgen.sp | VBP VBN VBNC VDD VSS | rppd beta multiplier in weak inversion with start-up, cascoded mirrors; VBN for the row lines, VBNC for the comparators and replicas |
| progdiff | ip/progdiff.sp | VREF A B VBP VDD VSS | VREF divider, telescopic OTA, A = VDD - I R3, B = A - I R2 |
| slice | ip/slice.sp | SNA[0:15] SNB[0:15] WORD[0:15] EN[0:15] RSTIN[0:15] EQ CLK VREF EDGEA EDGEB VDD VSS | two columns, 16 row drivers, biasgen and progdiff |
| sequencer | rtl/sequencer.sv | clk rst_n word en rst_row_n eq comp_clk edge edge_bits | row sequencer, run in the slice bench through d_cosim and Icarus |

The slice places its pixels, bump columns and comparators directly, with no column level between them, because ngspice renames a supply node in subcircuit calls of more than about 100 nodes (see Design failures, 'Supply node renamed in large subcircuit calls').

The bias lines are defined by their unit devices: VBP is the gate of a diode PMOS W=2u L=2u carrying 0.3 uA at typical, and VBN and VBNC the gates of diode NMOS W=4u L=1u carrying 0.25 uA each. Only the row lines WB switch onto VBN, so the preamp tails and the replica's loads on VBNC do not see the dip of a read. Ratios are separate instances of the unit device.

## Timing

The sequencer runs from a 10 MHz clock, 200 cycles a row. At step k it releases the reset of rows k and k-1, lets them integrate for 16 us, asserts WORD on both rows and EN on row k alone, holds EQ for 400 ns more while the unit turns on, drops EQ, clocks the comparator 1.7 us after WORD, samples EDGE 200 ns after that, and then resets both rows. A frame is 16 steps (320 us). Row 0 has no upper neighbour, so its bit is not judged, and the left column of the slice has L tied to its own T.

## Layout

The bump column is drawn by `layout/bumpcol.py`, a KLayout script that places the kit's PCells one at a time and wires them with explicit Metal1 to Metal4 shapes. It writes build/gds/bumpcol.gds and the picture doc/bumpcol_layout.png; no GDS is committed. Each bump has its mirror diodes and correlators interdigitated by gate net (D1 D2 D1 D2 D1 D2) and its input pair between dummies, and every matched row ends in dummy devices tied to their supply. Sixteen units are tiled at the 20 um pixel pitch, a dummy row follows, and the replica at the foot is built of the same bump cell, with followers and loads sized as the pixel's. BL, BLR, VBP, VDD and VSS run the length of the column on Metal3, and every port is labelled in the top cell.

The column is 75.9 x 400.7 um. A unit is 20 um tall but 76 um wide, against the 20 x 16 um that the budget set aside. The gate areas that the matching budget asks for (mirror diodes and correlators of 8 um^2, inputs and tails of 4 um^2, three 10 um keep-alive devices a bump) come to about 140 um^2 a unit with dummies, and the script's row router does not stack rows beside one another. Fitting the unit into a 20 um pixel is open work for the array.

signoff/bumpcol.toml judges the drawn column on its own (DRC, LVS, capacitance extraction and the threshold at its pixel inputs), and signoff/sawgrass.toml gives bumpcol its layout, so every bench of the slice simulates the extracted column.

## Quick start

The project needs the kit in `$PDK_ROOT` (ihp-sg13g2), ngspice 45 with XSPICE and the Icarus shim, Icarus Verilog, Python 3 with pytest, and the sign-off command `signoff`. On a fresh machine:

```
make layout     # the drawn bump column, build/gds/bumpcol.gds
make slice      # the whole slice at typical, with its edge bits and power
make test       # unit tests of the benches' measurements
```

`make bench BENCH=decision CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off. `bash .ci/run` is what CI runs.

## Sign-off

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not yet met and every part not yet built, each with its reason.

## Results

Every figure below comes from the schematic (no block is drawn yet), from the whole sign-off run `signoff run signoff/sawgrass.toml` started at commit 1ebf9a9. The column benches' solver settings changed while that run went on: its threshold runs used a charge tolerance of 1e-16 C and second-order gear, and the runs after them first-order gear, as in the commit that follows. Threshold figures are clocked thresholds at the sense nodes; where the DC crossing and the clocked reads disagreed, the clocked value is given.

| figure | bench | corner | netlist | value | limit |
|---|---|---|---|---|---|
| edge bits wrong, 16-row pattern (function_tt, pattern) | slice | tt, ss_cold, ff_hot | schematic | 0, 0, 0 | 0 |
| slice power | slice | tt | schematic | 18.8 uW | 25 uW |
| threshold, 4 signs, 85 C at 1.08 and 1.32 V | threshold | tt, ss_cold, ff_hot | schematic | 119.0 to 119.7 mV | 90 to 150 mV |
| threshold, 4 signs, -40 C at 1.08 and 1.32 V | threshold | tt, ff_hot | schematic | 108.7 to 119.8 mV | 90 to 150 mV |
| threshold, -40 C | threshold | ss_cold | schematic | none: the operating point does not converge (pending) | 90 to 150 mV |
| threshold sigma, 40 seeds | sigma | tt | schematic | 7.26 mV | 12 mV |
| decision time at thr +20 and -20 mV | decision | tt, ff_hot | schematic | 1703 ns | 2000 ns |
| preamp gain, preamp tail drain-source voltage | decision | tt, ff_hot | schematic | 11.9 and 664 mV, 10.4 and 881 mV | (design targets 10, 80 mV) |
| bump tail drain-source voltage, T at the reset level | threshold | every point | schematic | 155 mV at tt, -40 C, 1.08 V and more elsewhere | (design target 4 UT) |
| edge bits moved by tolerances ten times tighter | slice_tol | tt | schematic | 0 | 0 |
| start-up settling, worst of 1 us and 1 ms ramps | startup | tt, ss_cold, ff_hot | schematic | 6.1, 7.1, 5.2 us | 20 us |
| progdiff loop phase margin and DC gain | stability | tt, ss_cold, ff_hot | schematic | 78.2, 80.1, 74.7 deg and 64.4, 65.3, 58.3 dB | 60 deg (design target 50 dB) |

The start-up figures come from the CI run of commit bcfe932, after the bump tails were doubled; that run repeated every other figure in the table as well.

Rows not met stand in `signoff/pending` with their reasons, and CI prints that list. At the time of writing they are:

- threshold at ss_cold and -40 C, decision time at ss_cold and the sense-node range (ss_cold only): the slice's operating point at ss_cold and -40 C does not converge in ngspice, so these benches print no figure there.
- the model's agreement with the transistors, the logic bench and reset test, and the flow's slack and violations: the model, the logic bench and the flow are not built yet.
- the drawn bump column and the four planted faults: not built yet.

The stretch row threshold_tight (105 to 135 mV) holds wherever a threshold was measured; the frames row waits for the model.

CI (`bash .ci/run`) took 36 minutes on 8 cores for commit bcfe932, and ended SIGNOFF OPEN.
