# sawgrass-edge

sawgrass-edge is the in-pixel edge-detection column of a CMOS vision sensor on IHP SG13G2 at 1.2 V. Each 3T pixel feeds a subthreshold bump unit that compares the target pixel T with its upper neighbour U and its left neighbour L. The two bump currents of the selected pixel sum on the column bitline, and a clocked comparator declares an edge when that sum falls below the current of a replica bump pair. The replica sees a programmed difference, a ratio of rppd resistors applied to a 0.6 V reference, so the 120 mV edge threshold follows UT and process without trim.

```
 VREF --> progdiff --A,B--> replica (2 followers, 4 unit bumps) --BLR--+
                                                                       |       CCLK
 pixel(r-1) --OUT--+                                                   v        |
 pixel(r)   --OUT--+--> bump unit(r) --BL (16 units)--------------> comparator --> EDGE
 left col(r) -OUT--+                                     (loads, EQ, preamp, latch, hold)
 biasgen --PB,NB,NBC--> colbias (one a column) --VBP,VBN,VBNC--> tails, loads, progdiff
 sequencer --> rowdrv --> WB, EN, EN_N, RST_N
```

The edge rule is that of the bump circuit edge detector ("Image Edge Detector Based on a Bump Circuit and the Neighbor Pixels", Oh, Lee and Cho, Journal of the Institute of Electronics and Information Engineers, vol. 50, no. 7, 2013, section II.2): a pixel is an edge when both of its differences are large, so a step along one axis alone is never an edge.

## Blocks

| block | file | ports | content |
|---|---|---|---|
| pixel | ip/pixel.sp | SN OUT RST_N WB VBN VDD VSS | PMOS hard reset, NMOS follower (0.43u/10u), NMOS load (two stacks of 4u/1u) with its gates on VBN and a row switch on WB at its source, 100 fF MIM on the sense node |
| rowdrv | ip/rowdrv.sp | WORD EN RST_IN WB EN_OUT EN_N RST_N VDD VSS | buffers of WB, EN and its complement and the reset, each sized for 64 columns |
| bump | ip/bump.sp | IN1 IN2 COR EN_N VBP VBK VDD VSS | Delbruck bump: gated tail of two bias units, PMOS pair, NMOS mirror diodes each with a keep-alive of a few nA on VBK, split correlator |
| bumpunit | ip/bumpunit.sp | T U L EN EN_N BL VBP VBK VDD VSS | two bumps (T-U, T-L), a stacked PMOS output switch on EN_N and an idle pull-up of the correlator drain |
| replica | ip/replica.sp | A B BLR VBP VBK VBN VDD VSS | four pixel followers on each of A and B, and two bump units always read, one a sign of A-B |
| keepalive | ip/keepalive.sp | VBN VBK VDD VSS | one a column: four load units in series on VBN sink about 60 nA from ten copies of the keep-alive device, which set VBK |
| bumpcol | ip/bumpcol.sp | OUT[0:15] LIN[0:15] EN[0:15] EN_N[0:15] A B BL BLR VBP VBN VDD VSS | 16 bump units, the replica and the keep-alive bias at the foot; the drawn block (layout/bumpcol.py) |
| comparator | ip/comparator.sp | BL BLR EQ CLK EDGE PD VBN VDD VSS | always-on diode loads (one on BL, two on BLR), EQ switch, preamp with its tail switched off by PD, StrongARM latch, SR hold cleared by PD |
| biasgen | ip/biasgen.sp | PB NB NBC VBP VBN VBNC PD VDD VSS | rppd beta multiplier in weak inversion with start-up and cascoded mirrors; its core unit's gates PB, NB and NBC go to every column, and it holds the 2 pF on VBP and VBNC; PD parks every line and rearms the start-up |
| colbias | ip/colbias.sp | PB NB NBC VBP VBN VBNC VDD VSS | one a column: 50 nA core units into stacks of five 4u/1u units for VBN (pixel loads) and VBNC (comparators and replica), a 150 nA copy of the core's reference into a stack of two 2u/2u tail units for VBP |
| progdiff | ip/progdiff.sp | VREF A B SEL0 SEL1 PD VBP VDD VSS | VREF divider, telescopic OTA, A = VDD - I R3, B = A - I R2 taken at one of four taps of R2 by the code SEL1 SEL0; PD opens the divider and clamps the OTA output |
| column | ip/column.sp | SNA[0:15] SNB[0:15] WORD[0:15] EN[0:15] RSTIN[0:15] EQ CLK VREF SEL0 SEL1 PD EDGEB VDD VSS | the target column whole with the left column's pixels, row drivers, biasgen, a colbias for each column and progdiff, for the column benches |
| slice | ip/slice.sp | SNA[0:15] SNB[0:15] WORD[0:15] EN[0:15] RSTIN[0:15] EQ CLK VREF SEL0 SEL1 PD EDGEA EDGEB VDD VSS | two columns, 16 row drivers, biasgen, a colbias for each column and progdiff |
| sequencer | rtl/sequencer.sv | clk rst_n word en rst_row_n eq comp_clk edge edge_bits code pd sel col_pd | row sequencer, run in the slice bench through d_cosim and Icarus |
| column model | model/*.sv | word en rst_row_n eq comp_clk sel rate left out sense edge_bit | the column in real-number SystemVerilog, for Icarus |

The slice places its pixels, bump columns and comparators directly, with no column level between them, because ngspice renames a supply node in subcircuit calls of more than about 100 nodes (see Design failures, 'Supply node renamed in large subcircuit calls'). The column benches (threshold, sigma, decision, range and model) read the target column of ip/column.sp, which is the slice without the left column's bump column and comparator, at half the cost of a read (see Design failures, 'CI over its CPU budget'). The slice benches run the whole slice.

The bias lines are defined by their unit devices: VBP is the gate of a diode PMOS W=2u L=2u carrying 0.3 uA at typical, and VBN and VBNC the gates of diode NMOS W=4u L=1u carrying 0.25 uA each. biasgen makes the reference currents (its core unit is 50 nA) and sends them to every column on PB, NB and NBC, and each column has its own diodes on the shared lines (ip/colbias.sp): one core unit into a stack of five bias units for VBN and for VBNC, and one copy of the core's 150 nA reference device with its cascode into a stack of two tail units for VBP. Each line's strength and its source of current therefore grow with the number of columns, and each column's diodes carry its own gate leakage. The replica shares its column's lines, so the threshold stays a ratio within the column. The gates of every pixel load sit on VBN at every row and a read closes only the row switches at their sources, but turning one row's loads on and another's off in the row swap still kicks VBN, by 4.0 to 7.6 mV in the array bench, and VBN is back within 0.02 mV at the clock (row array_vbn, 1 mV). The preamp tails and the replica's loads sit on VBNC. Ratios are separate instances of the unit device.

## Timing

The sequencer runs from a 10 MHz clock, 200 cycles a row. WORD keeps exactly two rows on. At step k rows k-1 and k are on, and the sequencer releases their reset, lets them integrate for 16 us, asserts EN on row k alone, holds EQ for 400 ns more while the unit turns on, drops EQ, clocks the comparator 1.7 us after EN, samples EDGE 200 ns after that, and then resets both rows. At that moment WORD moves on by a row: row k-1 turns off and row k+1, still in reset, turns on. A row's load therefore turns on a whole step before its row is read, and its kick on VBN meets another row's turn-off. A frame is 16 steps (320 us). Row 0 has no upper neighbour, so its bit is not judged, and the left column of the slice has L tied to its own T.

## Modes

A 2-bit code on SEL1 SEL0 sets the programmed difference, and so the threshold, to 90, 120, 150 or 180 mV (codes 00, 01, 10 and 11). progdiff takes B at one of four taps of its R2 string, 4.5, 6, 7.5 and 9 rppd units below A, so every setting is a ratio of rppd units applied to VREF and stays untrimmed. The ratio's current stays in the string, and each tap reaches B through a PMOS switch that carries only the gate current of the replica followers on B. The sequencer takes the code as a static input, loads it on the edge that starts each frame and holds it through the frame; its reset value is 01 (120 mV), where the specification's rows are judged.

Below about 72 mV at 27 C a step along one axis alone would read as an edge, because one bump at zero difference then carries less than the replica's two sech^2 at the threshold. 90 mV is therefore the lowest setting, and it is not for use near 85 C, where mismatch makes one-axis steps read as edges (see the datasheet, Modes, for the margin at 85 C).

PD high powers the column down. biasgen clamps PB and VBP to VDD and NB, NBC, VBN and VBNC to VSS and holds its start-up ready, progdiff opens its VREF divider and clamps its OTA output, and each comparator switches its preamp tail off and clears its hold latch, so EDGE is low. The sequencer holds every row idle (in reset, WORD and EN low, EQ high, the comparator clock low) while its pd input is high, and drives col_pd to the column. When pd falls it waits 250 cycles (25 us) and then starts step 0 of a new frame, and biasgen restarts through its own start-up circuit.

The rows of the modes are the project's own, in signoff/sawgrass.toml (threshold_90, threshold_150, threshold_180, decision_180, flat_90, step_90, programmed_codes, tap_switch, model_90, model_180, standby_current and wake). The settings' benches run at each corner's own supply and temperature (tt at 1.2 V and 27 C, ss at 1.08 V and -40 C, ff at 1.32 V and 85 C) and not over the threshold row's supply and temperature box, to keep CI within its CPU budget. These are the points that bind: slow and cold for the settling of the 180 mV read, whose bitline current is the smallest, and fast and hot for the idle units' leakage against that current and for the one-axis margin at 90 mV, which shrinks as UT grows.

## Array

An array tiles the column 64 times at a 20 um pixel pitch and shares PB, NB, NBC, VBP, VBN, VBNC, A, B, the row lines, EQ, the comparator clock and the sequencer. The array bench (benches/array_column.py) reads the column of ip/column.sp with the 62 further pixel columns and 63 further bump columns and comparators of a 64-column array on those lines, and the 62 further columns' bias diodes. Each further block is the project's own subcircuit lumped into one instance: every kit device in it carries m= the number of columns that it stands for, its wire estimates are scaled by the same number, and a capacitor without a multiplier is repeated. The further columns read a flat dark area. The bench prints:

- the clocked threshold (sign pp) of the 64-column read and of the column alone, each bisected to 0.5 mV, and their difference;
- the bump tail current of the target column at rest in the array and alone, and their difference in percent, from a copy of the tail's two units at each deck's VDD and VBP;
- three reads over a whole step, from the row swap at the end of the previous read to the sample: a flat dark area, and the two ends of the array's clocked bracket (sign pp), with their edge bits, and VBN before the swap, at its lowest and at the clock.

Rows of the project's own in signoff/sawgrass.toml judge it at every corner: the threshold difference within 2 mV (array_threshold), the tail current within 2% (array_tail), no edge in the flat area (array_flat), both ends of the bracket read over a whole step as at rest (array_step), and VBN at the clock within 1 mV of VBN before the swap (array_vbn).

The array start-up bench (benches/array_startup.sp) is the start-up deck with every block of 64 columns on the bias lines, as kit devices at their power-up bias (benches/array_loads.inc, written by `make array_loads` from the blocks in ip/): 1024 pixels with their loads, 1024 bump units, 64 replicas, comparators and column bias cells, and the wire of VBP along each column from the bump column's extraction. A copy on a 1 us ramp and one on a 1 ms ramp start dead, and a third copy on a steady supply is the reference, taken at the end of the run. The row array_startup judges the time from the end of the ramp until a bump tail, a pixel load, a preamp tail and A-B are all within 2% of the reference, at most 20 us at every corner. The locked start-up row stays on the slice.

## Layout

The bump column is drawn by `layout/bumpcol.py`, a KLayout script that places the kit's PCells one finger at a time and wires them with explicit Metal1 to Metal5 shapes. It writes build/gds/bumpcol.gds, the column's LEF build/lef/bumpcol.lef and the pictures doc/bumpunit_layout.png and doc/bumpcol_layout.png; no GDS or LEF is committed. Fingers whose facing diffusions carry one net share that diffusion. A unit stacks four rows across the 20 um width: the two bumps' mirror diodes, their correlators, their input pairs with tails and enable switches, and the keep-alives with the output switch and the COR pull-up. The script's table says how each matched pair is drawn: each input device and each mirror diode is two fingers around its own drain, so every device of a pair conducts one finger each way, and the correlator tops and bottoms of a bump each conduct in one direction (review R22). The matched NMOS rows end in dummies that share their supply diffusion. Sixteen units are tiled at the 20 um pixel pitch, a dummy unit follows, and the replica at the foot is two more of the same unit, their output switches always on, above the followers and loads (as the pixel's) and the keep-alive bias. VDD, VSS, VBP, VBK and the bitline run the column's length on Metal3 over the devices; the row lines EN and EN_N cross the column on Metal4, each row's pixel output OUT leaves on the right edge at the height where LIN enters on the left, so that columns that abut join each pixel to its right neighbour's left input, and Metal5 joins each row's output to the next row's upper input.

The unit is 20.00 x 15.41 um (308 um^2), within the 20 x 16 um that the budget sets aside beside a 20 x 20 um pixel, and the column is 20.00 x 416.08 um (as the script prints them). The unit fits because the keep-alives are 1u x 1u devices on their own bias line VBK (ip/keepalive.sp) in place of three 0.15u x 10u devices on VBP a bump, and the mirror diodes and correlators have half their former gate area: 4u x 1u and 2u x 1u, keeping their W/L ratio. Over 40 paired seeds at tt on the schematic column that resize moved the threshold sigma from 7.23 to 7.63 mV (doc/mismatch.rst); the 200-seed campaign on the extracted column is in the results below.

signoff/bumpcol.toml judges the drawn column on its own (DRC, LVS, capacitance extraction and the threshold at its pixel inputs), and signoff/sawgrass.toml gives bumpcol its layout, so every bench of the slice simulates the extracted column.

## Model

model/ holds the column as real-number SystemVerilog, one file a block, each written as its equations: the followers' gain and offset, the Delbruck bump with the keep-alive of its mirror diodes (I0, kappa/2UT, centre and keep-alive), the replica's four unit bumps at the programmed difference, the comparator's diode loads and input offset, and a latch that takes the bit 1 ns after the clock. The sense node falls linearly from VDD after its reset is released. The model has no settling term, and the agreement row carries whatever the read at ss_cold falls short of settling (see Design failures, 'Model without the read's settling at ss_cold'). The replica's two signs are fitted apart, each at its own output switch, so its centre and slope are those of the cell.

The bench model (benches/model.py) characterises pixel, bump column, progdiff and comparator at the bench's corner through the sign-off header and netlist, writes column_params.sv into its run folder, finds the model's threshold in Icarus by bisection of clocked reads (benches/model_threshold_tb.sv), simulates the transistor threshold of the same column in the same run, bisected to a clocked bracket of 0.5 mV, and prints both with their difference and the bracket. model/column_params.sv is the committed copy at tt, made by `make model_params`, which the logic bench reads. The bench frames reads 16 x 16 frames of steps, ramps and seeded noise through 16 model columns and their sequencers, at each corner's own parameters, and compares the bits with a Python reference of the bump rule: the decision contour of two sech^2 against the replica's, at the corner's temperature. Pixels within 5 mV of the contour are not judged, and every miss is listed.

## Logic and flow

benches/logic_tb.sv runs the sequencer around two column models through three frames and checks, cycle by cycle, WORD, EN, EQ, the comparator clock and the row resets against cycle numbers written out in the testbench, and the edge bits of a 16-row step pattern after each frame. benches/reset_tb.sv checks every output bit for unknowns through and after reset, with the clock running and with it stopped. benches/logic.py runs both in Icarus.

flow/run.py takes the sequencer through the kit's stock OpenROAD flow (ihp-sg13g2) with CORNERS slow and fast and the kit's own slow, fast and typical Liberty, then times the routed design with its extracted parasitics one corner at a time with a 5% derate, and counts routing DRC and antenna violations.

## Quick start

The project needs the kit in `$PDK_ROOT` (ihp-sg13g2), ngspice 45 with XSPICE and the Icarus shim, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with pytest, numpy and scipy (and matplotlib for the plots), KLayout's Python module (`$PYTHON_EXE`, or the klayout package from PyPI, which .ci/run installs where the module is missing), and the sign-off command `signoff`. On a fresh machine:

```
make layout     # the drawn bump column, build/gds/bumpcol.gds
make slice      # the whole slice at typical, with its edge bits and power
make test       # unit tests of the benches' measurements
```

`make bench BENCH=decision CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off. `make flow` runs the sequencer's flow into build/flow/, `make model_params` regenerates the committed tt parameters of the model, and `make plots RUN=build/signoff/sawgrass LABEL="..."` redraws the datasheet's plots from one whole sign-off run (it installs matplotlib where it is missing). `bash .ci/run` is what CI runs. Three targets run outside CI and are recorded in doc/: `make crossings` runs the shortest bench of each block at the corners where process, supply, temperature and passives cross (doc/crossings.rst), `make slice_mismatch` runs the slice pattern over fixed mismatch seeds (doc/slice_mismatch.rst), and `make mismatch` runs the sigma bench over 200 seeds at tt and 40 at ss_cold and ff_hot (doc/mismatch.rst).

## Sign-off

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not yet met and every part not yet built, each with its reason.

## Results

The datasheet (doc/datasheet.rst) gives every figure with its conditions. Every figure below comes from the CI run (`bash .ci/run` on a clean clone with an empty HOME) of commit 84d3406, which ran `signoff run` whole on signoff/sawgrass.toml and signoff/bumpcol.toml. signoff/bumpcol.toml ended SIGNOFF PASS and signoff/sawgrass.toml SIGNOFF OPEN, because the standby row stands in signoff/pending (below). In the transistor benches the bump column is the extracted layout (capacitance only) and every other block is the schematic; signoff labels such figures 'met on the schematic' because the other blocks are schematics. Threshold figures are clocked thresholds at the sense nodes. Where a clocked threshold is given as the DC crossing, the clocked reads 3 mV either side confirmed it, so it is known within 3 mV; the model and array benches bisect their clocked brackets to 0.5 mV (1 mV at 90 and 180 mV in the model bench).

| figure | bench | corner | run | netlist | value | limit |
|---|---|---|---|---|---|---|
| threshold, 4 signs at -40 and 85 C, 1.08 and 1.32 V (48 values) | threshold | tt, ss_cold, ff_hot | CI 84d3406 | extracted bump column, other blocks schematic | 117.9 to 119.8 mV (DC crossings, each confirmed by clocked reads 3 mV either side) | 90 to 150 mV |
| threshold sigma, 40 seeds (of DC crossings, each clocked-confirmed) | sigma | tt | CI 84d3406 | extracted bump column, other blocks schematic | 7.5 mV | 12 mV |
| decision time from WORD (both read rows' WORD with EN, from rest with the loads off) at thr +20 and -20 mV | decision | tt, ss_cold, ff_hot | CI 84d3406 | extracted bump column, other blocks schematic | 500, 600, 500 ns on the 100 ns clock grid, plus the latch's resolution of under 1 ns | 2000 ns |
| decision time from EN with WORD a step ahead (the sequencer's read), and its margin to the sequencer's clock | decision | tt, ss_cold, ff_hot | CI 84d3406 | extracted bump column, other blocks schematic | 500, 500, 500 ns (same grid); 1200, 1200, 1200 ns | |
| preamp gain, preamp tail drain-source voltage | decision | tt, ss_cold, ff_hot | CI 84d3406 | extracted bump column, other blocks schematic | 12.2, 14.2, 10.5; 644, 409, 867 mV | (design targets 10, 80 mV) |
| sense-node span | range | ss_cold | CI 84d3406 | extracted bump column, other blocks schematic | 422 mV within 3 mV, a lower bound (every 20 mV level down to 300 mV good) | 200 mV |
| flat dark pixel's bump tail drain-source voltage, lowest at each corner | threshold | tt, ss_cold, ff_hot | CI 84d3406 | extracted bump column, other blocks schematic | 96, 88, 107 mV | (design target 4 UT, 80 mV at -40 C) |
| edge bits wrong, 16-row pattern (pattern, function_tt) | slice | tt, ss_cold, ff_hot | CI 84d3406 | extracted bump column, other blocks schematic | 0, 0, 0 | 0 |
| slice power | slice | tt | CI 84d3406 | extracted bump column, other blocks schematic | 23.5 uW | 25 uW |
| edge bits of the whole slice moved by tolerances ten times tighter | slice_tol | tt | CI 84d3406 | extracted bump column, other blocks schematic | 0 | 0 |
| start-up settling, worst of 1 us and 1 ms ramps, from a dead circuit, the slice's loads | startup | tt, ss_cold, ff_hot | CI 84d3406 | schematic, loads from the extracted column | 8, 14, 6 us (1 us step limit) | 20 us |
| progdiff loop phase margin, DC loop gain | stability | tt, ss_cold, ff_hot | CI 84d3406 | schematic, loads from the extracted column | 79, 81, 76 deg; 62.2, 60.6, 52.6 dB | 60 deg |
| model threshold less transistor threshold, sign pp | model | tt, ss_cold, ff_hot | CI 84d3406 | model; extracted bump column, other blocks schematic | 1.2, 0.6, 1.7 mV (0.4 mV clocked brackets) | 10 mV |
| model frames agreeing with the bump rule's contour, pixels 5 mV or more from it | frames | tt, ss_cold, ff_hot | CI 84d3406 | model | 100, 100, 100 %, no miss | 98 % (stretch) |
| 64-column threshold less the column's alone | array | tt, ss_cold, ff_hot | CI 84d3406 | extracted bump column, other blocks schematic, 62 further columns lumped | +0.75, 0.00, +1.87 mV (0.4 mV clocked brackets) | 2 mV (array_threshold) |
| 64-column tail current less the column's alone | array | tt, ss_cold, ff_hot | CI 84d3406 | same | -0.18, -0.10, -0.19 % | 2 % (array_tail) |
| flat dark area read over a whole step; bracket's ends read over a whole step against at rest | array | tt, ss_cold, ff_hot | CI 84d3406 | same | no edge; both as at rest, at every corner | no edge, 0 misses (array_flat, array_step) |
| VBN at the clock less VBN before the row swap, worst of three reads; largest kick of the swap | array | tt, ss_cold, ff_hot | CI 84d3406 | same | under 0.02 mV at every corner (the solver's tolerance on VBN); 5.6, 7.6, 4.0 mV | 1 mV (array_vbn) |
| bias start-up of a 64-column array, worst of 1 us and 1 ms ramps | array_startup | tt, ss_cold, ff_hot | CI 84d3406 | schematic, every block of 64 columns lumped | 15, 15, 14 us (1 us step limit) | 20 us (array_startup) |
| threshold at code 00 (90 mV), 4 signs | setting90 | tt, ss_cold, ff_hot | CI 84d3406 | extracted bump column, other blocks schematic | 89 to 90, 89 to 90, 89 mV (DC crossings 89.3 to 89.6, 89.3 to 89.6, 88.6 to 88.8 mV, each confirmed by clocked reads 3 mV either side) | 67.5 to 112.5 mV (threshold_90) |
| edge bits of 2 flat areas and of 4 one-axis steps at 90 mV | setting90 | tt, ss_cold, ff_hot | CI 84d3406 | same | 0 and 0 at every corner | 0 (flat_90, step_90) |
| threshold at code 10 (150 mV), 4 signs | setting150 | tt, ss_cold, ff_hot | CI 84d3406 | same | 149 to 150, 149 to 150, 148 mV (DC crossings, each confirmed by clocked reads 3 mV either side) | 112.5 to 187.5 mV (threshold_150) |
| threshold at code 11 (180 mV), 4 signs | setting180 | tt, ss_cold, ff_hot | CI 84d3406 | same | 179 to 180 and 177 mV at tt and ff_hot (DC crossings, confirmed 3 mV either side); 175 to 176 mV at ss_cold (clocked brackets of 3 mV, 4.5 mV under the DC crossings) | 135 to 225 mV (threshold_180) |
| decision time from WORD at 180 mV, 20 mV overdrive | setting180 | tt, ss_cold, ff_hot | CI 84d3406 | same | 600, 1300, 600 ns on the 100 ns clock grid, plus the latch's resolution of under 1 ns | 2000 ns (decision_180) |
| A-B at the four codes, worst error against the setting | codes | tt, ss_cold, ff_hot | CI 84d3406 | schematic | 0.18, 0.15, 1.12 mV | 3 mV (programmed_codes) |
| drop of the 120 mV tap switch with 64 columns on B | array_startup | tt, ss_cold, ff_hot | CI 84d3406 | schematic, every block of 64 columns lumped | 3.3, 1.0, 13.8 uV | 200 uV (tap_switch) |
| model less transistors at 90 and 180 mV, sign pp | model | tt, ss_cold, ff_hot | CI 84d3406 | model; extracted bump column, other blocks schematic | 1 and 3, 0.5 and 7, 2 and 3 mV (clocked brackets of 0.75 mV) | 10 mV (model_90, model_180) |
| standby current of the slice, VDD and VREF | standby | ff_hot (tt) | CI 84d3406 | extracted bump column, other blocks schematic | 2498 nA (72.1 nA at tt) | 50 nA at ff_hot (standby_current), not met |
| wake-up from the end of PD, bias and A-B within 2% of their values before power-down | standby | tt, ss_cold, ff_hot | CI 84d3406 | same | 9.5, 16, 7 us (0.5 us step limit) | 20 us (wake) |
| logic bench failures, unknowns after reset | logic | | CI 84d3406 | RTL and model | 0, 0 | 0 |
| setup and hold slack (worst of slow and fast), violations | flow | slow, fast | CI 84d3406 | routed sequencer | 77.18 ns, 0.098 ns, 0 | 0 ns, 0 ns, 0 |
| DRC, LVS, planted faults | bumpcol, sawgrass | | CI 84d3406 | layout | clean, match, all six caught | |

The column threshold is lower than the slice's because it is taken at the pixel outputs, after the followers, whose gain the replica's own followers cancel at the sense nodes. Timed from WORD with the read rows' loads off before the read, the decision at ss_cold is right from the clock 600 ns after WORD, the read without an edge being the slow one; with WORD a step ahead, as the sequencer reads, from 500 ns after EN. At 180 mV and ss_cold the clocked threshold lies 4.5 mV under the DC crossing and the read is right from 1.3 us after WORD.

The six planted faults are the OTA's inputs swapped (stability), R2 drawn two units long (range), row 0's U input opened in the layout (LVS), the edge bit sampled a cycle early (logic bench), the 90 and 150 mV taps swapped (programmed_codes) and the start-up's kick clamp wired to the inverted power-down (wake).

Outside CI, `make mismatch MISMATCH_JOBS=5` on commit ec9b861 (the redrawn unit, the same column shapes and devices as this run's) gave a threshold sigma of 7.55 mV (6.88 to 8.38 mV at 95%) over 200 seeds at tt, 8.71 mV over 40 seeds at ss_cold and 9.00 mV over 40 at ff_hot, with mean plus and minus 3 sigma inside 90 to 150 mV at each (doc/mismatch.rst). It was not run again on this commit, whose comparator has a new tail switch and whose progdiff has the tap string. The crossings (doc/crossings.rst) and the slice pattern over three mismatch seeds (doc/slice_mismatch.rst) were run on commit f837f2e and have not been run again. No mismatch run covers the thresholds of the 90, 150 and 180 mV settings, and under mismatch one-axis steps read as edges at 90 mV and 85 C (datasheet, Modes).

Every row of the specification is met, and every row of the project's own but one: the standby current at ff_hot, 2498 nA against 50 nA, is not met in this design and stands in signoff/pending with its reason. With the bias off, the lv devices still leak at 85 C, 1.8 uA of it in the two drawn bump columns, which have no power-down of their own (doc/design_failures.rst, 'Standby current at ff_hot', records the analysis and four attempts, the last of them power switches that met the row but left the switched rail too soft for the benches at ss_cold). The stretch rows threshold_tight (105 to 135 mV) and frames hold at every point.

Design target missed: slice power is 23.5 uW against the 15 uW target. The flat dark pixel's tail headroom meets its 4 UT target at every point.

The bias at 64 columns costs 250 nA a column by design (0.30 uW at 1.2 V, 19.2 uW for 64 columns) and 15 devices with 65 um^2 of gate a column, estimated at a 20 x 8 um strip at the pitch and not yet drawn; the bias generator lost its 10 pF VBN capacitor (about 6,700 um^2). The datasheet's Power section gives the array's supply in its power-up state.

CI took 48 minutes on 8 cores for commit 84d3406 and used 334 CPU minutes (user plus system, as .ci/run prints them); a second clean-clone run on commit 5f935b0, whose benches are the same but for the model bench taking its sweeps from the column benches, took 44 minutes and 302 CPU minutes with nothing else simulating on the machine. Both are over the 200 CPU minutes and the 30 minutes aimed at, and this stands in signoff/pending. A third clean-clone run, on commit 193fd6d with the same benches and circuits, took 37 minutes and 242 CPU minutes with nothing else simulating, still over the 200, and a fourth, on commit c2e7028 (a change of the documents only), took 34 minutes and 236 CPU minutes, and a fifth, on commit aacefdd (again documents only), 37 minutes and 254 CPU minutes, both with nothing else simulating. The three slice runs took about 33 minutes each and the tolerance bench's two slices 45, the 12 threshold runs about 3.5 each, the 40 sigma seeds about 1 each, the three array runs about 12 each and the model about 8 a corner (file times of the run folders, with CI's eight runs sharing the machine). The new benches of the modes added about 50 CPU minutes: the three settings benches 38 (3 to 7 minutes a run), the model's reads at 90 and 180 mV about 12, and the standby, codes and fault runs the rest. On the same machine, on its own, the decision bench at tt took 3.9 CPU minutes on commit 4275d33 and 4.2 on 84d3406, and the first 40 us of the slice at tt 140 and 156 CPU seconds, so the circuit changes cost about 10% a run; the earlier CI records of 158 and 169 CPU minutes were made on a faster machine, where the decision bench took about 3 minutes. The settings are run at each corner's own supply and temperature only, as the Modes section says.
