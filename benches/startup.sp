biasgen and progdiff start-up from a 1 us and a 1 ms supply ramp

* The operating point of the running reference sits beside the dead ramp systems, and at ss_cold it
* failed every stepping method; 1e15 ohm on every node (1 fA a volt) lets it converge by the first.
.option rshunt=1e15 reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear

* COLUMN LOADS ON VBN AND VBNC
* The bump columns carry their own tails on VBP. Drains are tied to sources, which gives the most
* gate capacitance.
.subckt column_bias_load VBN VBNC VSS
* pixel follower loads on VBN, four in each of the slice's 32 pixels, every row
xpixel_loads VSS VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=128
* preamp tails on VBNC
xload17 VSS VBNC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload18 VSS VBNC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload19 VSS VBNC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload20 VSS VBNC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload21 VSS VBNC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload22 VSS VBNC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload23 VSS VBNC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload24 VSS VBNC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends column_bias_load

* REPLICA LINE LOAD
* Between reads EQ joins BL to BLR, which carries the comparator's two diode loads behind their
* always-on switches.
.subckt replica_line_load BLR VDD VSS
xload1 BLR BLR source1 VDD sg13_lv_pmos w=6u l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload2 BLR BLR source2 VDD sg13_lv_pmos w=6u l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xswitch1 source1 VSS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswitch2 source2 VSS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_bl BLR VSS 20f
cwire_blr BLR VSS 20f
.ends replica_line_load

* BIAS SYSTEM WITH ITS LOADS
.subckt bias_system VDD VREF VBP VBN A B TAIL VSS
xbias PB NB NBC VBP VBN VBNC VSS VDD VSS biasgen
xcolumn_bias_a PB NB NBC VBP VBN VBNC VDD VSS colbias
xcolumn_bias_b PB NB NBC VBP VBN VBNC VDD VSS colbias
xpd VREF A B VDD VSS VSS VBP VDD VSS progdiff
xcolumn VBN VBNC VSS column_bias_load
* bump columns of the slice, every unit idle, with the replica at the foot of each
xcolumn_a PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS
+ PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ A B BLA BLA VBP VBNC VDD VSS bumpcol
xcolumn_b PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS
+ PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS PIXELS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ A B BLB BLB VBP VBNC VDD VSS bumpcol
xline_a BLA VDD VSS replica_line_load
xline_b BLB VDD VSS replica_line_load
* outputs of idle pixels, whose followers are off
rpixels_top VDD PIXELS 2.5meg
rpixels_bottom PIXELS VSS 7.5meg
* copy of a bump tail
xtail TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_system

* RUNNING CORE
* biasgen, the column bias cells, progdiff and the tail copy alone, for the running reference: the
* slice's column loads are gates and move no DC value, and this copy is read only at the operating point
.subckt bias_core VDD VREF VBP VBN A B TAIL VSS
xbias PB NB NBC VBP VBN VBNC VSS VDD VSS biasgen
xcolumn_bias_a PB NB NBC VBP VBN VBNC VDD VSS colbias
xcolumn_bias_b PB NB NBC VBP VBN VBNC VDD VSS colbias
xpd VREF A B VDD VSS VSS VBP VDD VSS progdiff
xtail TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_core

* The tail copy of each system drains into a node held 0.5 V under its VDD, near the working level of a bump tail.

* 1 US RAMP
vsupply_fast supply_fast 0 pwl(0 0 1u {vdd})
rsupply_fast supply_fast vdd_fast 10
vref_fast ref_fast 0 pwl(0 0 1u {vref})
rref_fast ref_fast vref_fast 1k
xfast vdd_fast vref_fast vbp_fast vbn_fast a_fast b_fast tail_fast 0 bias_system
vtail_fast tail_fast hold_fast dc -0.5
ehold_fast hold_fast 0 vdd_fast 0 1

* 1 MS RAMP
vsupply_slow supply_slow 0 pwl(0 0 1m {vdd})
rsupply_slow supply_slow vdd_slow 10
vref_slow ref_slow 0 pwl(0 0 1m {vref})
rref_slow ref_slow vref_slow 1k
xslow vdd_slow vref_slow vbp_slow vbn_slow a_slow b_slow tail_slow 0 bias_system
vtail_slow tail_slow hold_slow dc -0.5
ehold_slow hold_slow 0 vdd_slow 0 1

* RUNNING REFERENCE
* This copy is steered into its running state by its own operating point and gives the final values
* that the ramps must reach. The transient starts it dead as well, and does not read it.
vsupply_run supply_run 0 {vdd}
rsupply_run supply_run vdd_run 10
vref_run ref_run 0 {vref}
rref_run ref_run vref_run 1k
xrun vdd_run vref_run vbp_run vbn_run a_run b_run tail_run 0 bias_core
vtail_run tail_run hold_run dc -0.5
ehold_run hold_run 0 vdd_run 0 1
.nodeset v(xrun.pb)={vdd-0.4} v(xrun.nb)=0.2 v(xrun.nbc)=0.45 v(vbp_run)={vdd-0.4} v(vbn_run)=0.2 v(xrun.xbias.kick)=0 v(xrun.xbias.run)={vdd}

.control
set num_threads=1
save i(vtail_fast) i(vtail_slow) i(vtail_run) a_fast b_fast a_slow b_slow a_run b_run

* RUNNING VALUES
op
let tail_running = i(vtail_run)
let dvp_running = v(a_run) - v(b_run)

* RAMPS
* Both ramps start from a dead circuit, every node at 0 V and no operating point (uic), so that no
* fallback of a failed operating point chooses the bias generator's first state.
tran 5n 1.1m 0 1u uic

* error against the running values, the larger of tail current and A-B
let tail_error_fast = abs(i(vtail_fast)/op1.tail_running - 1)
let dvp_error_fast = abs((v(a_fast) - v(b_fast))/op1.dvp_running - 1)
let error_fast = 0.5*(tail_error_fast + dvp_error_fast + abs(tail_error_fast - dvp_error_fast))
let tail_error_slow = abs(i(vtail_slow)/op1.tail_running - 1)
let dvp_error_slow = abs((v(a_slow) - v(b_slow))/op1.dvp_running - 1)
let error_slow = 0.5*(tail_error_slow + dvp_error_slow + abs(tail_error_slow - dvp_error_slow))
let last = length(error_fast) - 1
let end_fast = error_fast[last]
let end_slow = error_slow[last]

* a dead reference or a ramp that ends away from it prints nothing
let running = (op1.tail_running gt 50n) & (op1.dvp_running gt 50m)
let ended = (end_fast lt 0.02) & (end_slow lt 0.02)
if running & ended
  meas tran cross_fast when error_fast=0.02 cross=last
  meas tran cross_slow when error_slow=0.02 cross=last
  * a ramp that has settled before its own end counts as zero
  let settle_fast_us = 1e6*(cross_fast - 1u)
  let settle_fast_us = 0.5*(settle_fast_us + abs(settle_fast_us))
  let settle_slow_us = 1e6*(cross_slow - 1m)
  let settle_slow_us = 0.5*(settle_slow_us + abs(settle_slow_us))
  let settle_us = 0.5*(settle_fast_us + settle_slow_us + abs(settle_fast_us - settle_slow_us))
  print settle_us
  print settle_fast_us
  print settle_slow_us
else
  echo "no start-up: tail or A-B away from the running values"
end
let tail_run_na = 1e9*op1.tail_running
let dvp_run_mv = 1e3*op1.dvp_running
print tail_run_na
print dvp_run_mv
.endc
.end
