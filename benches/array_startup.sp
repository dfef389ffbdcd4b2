bias of a 64-column array, start-up from a 1 us and a 1 ms supply ramp

.include array_loads.inc
* The operating point of the running reference sits beside the dead ramp systems, and at ss_cold it
* failed every stepping method; 1e15 ohm on every node (1 fA a volt) lets it converge by the first.
.option rshunt=1e15 reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear

* BIAS SYSTEM OF THE ARRAY
* Every block of the 64 columns is lumped at its power-up bias (benches/array_loads.inc), its kit
* devices multiplied, so that every bias line carries the array's gates, leakage and wires.
.subckt array_bias VDD VREF A B TAIL LOAD PREAMP VSS
xbias PB NB NBC VBP VBN VBNC VSS VDD VSS biasgen
xpd VREF A B VDD VSS VSS VBP VDD VSS progdiff
xcolumns PB NB NBC VBP VBN VBNC A B VDD VSS array_columns
* copies of a bump tail, a pixel load unit and a preamp tail unit, read by the bench
xtail TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload LOAD VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpreamp PREAMP VBNC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends array_bias

* Each copy's drain sits near its working level: the tail 0.5 V under VDD, the others at 0.5 V.

* 1 US RAMP
vsupply_fast supply_fast 0 pwl(0 0 1u {vdd})
rsupply_fast supply_fast vdd_fast 10
vref_fast ref_fast 0 pwl(0 0 1u {vref})
rref_fast ref_fast vref_fast 1k
xfast vdd_fast vref_fast a_fast b_fast tail_fast load_fast preamp_fast 0 array_bias
vtail_fast tail_fast hold_fast dc -0.5
ehold_fast hold_fast 0 vdd_fast 0 1
vload_fast level_fast load_fast dc 0
vpreamp_fast level_fast preamp_fast dc 0
elevel_fast level_fast 0 vdd_fast 0 0.4167

* 1 MS RAMP
vsupply_slow supply_slow 0 pwl(0 0 1m {vdd})
rsupply_slow supply_slow vdd_slow 10
vref_slow ref_slow 0 pwl(0 0 1m {vref})
rref_slow ref_slow vref_slow 1k
xslow vdd_slow vref_slow a_slow b_slow tail_slow load_slow preamp_slow 0 array_bias
vtail_slow tail_slow hold_slow dc -0.5
ehold_slow hold_slow 0 vdd_slow 0 1
vload_slow level_slow load_slow dc 0
vpreamp_slow level_slow preamp_slow dc 0
elevel_slow level_slow 0 vdd_slow 0 0.4167

* RUNNING REFERENCE
* The same array on a steady supply. At ss_cold the operating point of this much load converged only
* by ngspice's transient fallback, 12% away in tail current from where the circuit settles, so the
* reference is this copy's state at the end of the run, 100 us after the slow ramp, where it must be
* steady.
vsupply_run supply_run 0 {vdd}
rsupply_run supply_run vdd_run 10
vref_run ref_run 0 {vref}
rref_run ref_run vref_run 1k
xrun vdd_run vref_run a_run b_run tail_run load_run preamp_run 0 array_bias
vtail_run tail_run hold_run dc -0.5
ehold_run hold_run 0 vdd_run 0 1
vload_run level_run load_run dc 0
vpreamp_run level_run preamp_run dc 0
elevel_run level_run 0 vdd_run 0 0.4167

.control
set num_threads=1
save i(vtail_fast) i(vload_fast) i(vpreamp_fast) a_fast b_fast i(vtail_slow) i(vload_slow) i(vpreamp_slow)
+ a_slow b_slow i(vtail_run) i(vload_run) i(vpreamp_run) a_run b_run i(vsupply_run) v(xrun.xpd.xoutput.t1)

* every copy from a dead circuit, every node at 0 V and no operating point
tran 5n 1.1m 0 1u uic

let last = length(time) - 1
let tail_run = i(vtail_run)[last]
let load_run = i(vload_run)[last]
let preamp_run = i(vpreamp_run)[last]
let dvp_run = v(a_run)[last] - v(b_run)[last]
* supply of the bias system and of the 64 columns at their power-up state
let supply_run_ua = -1e6*i(vsupply_run)[last]
meas tran tail_before find i(vtail_run) at=1m
meas tran load_before find i(vload_run) at=1m
meas tran preamp_before find i(vpreamp_run) at=1m
meas tran a_before find v(a_run) at=1m
meas tran b_before find v(b_run) at=1m
let dvp_before = a_before - b_before
let drift = abs(tail_before/tail_run - 1) + abs(load_before/load_run - 1) + abs(preamp_before/preamp_run - 1) + abs(dvp_before/dvp_run - 1)

* largest error of the four against the reference
let error_fast = abs(i(vtail_fast)/tail_run - 1)
let error_fast = 0.5*(error_fast + abs(i(vload_fast)/load_run - 1) + abs(error_fast - abs(i(vload_fast)/load_run - 1)))
let error_fast = 0.5*(error_fast + abs(i(vpreamp_fast)/preamp_run - 1) + abs(error_fast - abs(i(vpreamp_fast)/preamp_run - 1)))
let error_fast = 0.5*(error_fast + abs((v(a_fast) - v(b_fast))/dvp_run - 1) + abs(error_fast - abs((v(a_fast) - v(b_fast))/dvp_run - 1)))
let error_slow = abs(i(vtail_slow)/tail_run - 1)
let error_slow = 0.5*(error_slow + abs(i(vload_slow)/load_run - 1) + abs(error_slow - abs(i(vload_slow)/load_run - 1)))
let error_slow = 0.5*(error_slow + abs(i(vpreamp_slow)/preamp_run - 1) + abs(error_slow - abs(i(vpreamp_slow)/preamp_run - 1)))
let error_slow = 0.5*(error_slow + abs((v(a_slow) - v(b_slow))/dvp_run - 1) + abs(error_slow - abs((v(a_slow) - v(b_slow))/dvp_run - 1)))
let end_fast = error_fast[last]
let end_slow = error_slow[last]

* a dead or drifting reference, or a ramp that ends away from it, prints nothing
let running = (tail_run gt 50n) & (dvp_run gt 50m) & (load_run gt 50n) & (preamp_run gt 50n)
let steady = drift lt 1m
let ended = (end_fast lt 0.02) & (end_slow lt 0.02)
if running & steady & ended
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
  echo "no start-up: a reference that is dead or still moving, or a ramp that ends away from it"
end
let tail_run_na = 1e9*tail_run
let load_run_na = 1e9*load_run
let preamp_run_na = 1e9*preamp_run
let dvp_run_mv = 1e3*dvp_run
let drift_pct = 100*drift
print tail_run_na
print load_run_na
print preamp_run_na
print dvp_run_mv
print drift_pct
print supply_run_ua

* drop of the 120 mV tap's switch, which carries the gate current of 64 columns' replica followers on B
let switch_signed_uv = 1e6*(v(xrun.xpd.xoutput.t1)[last] - v(b_run)[last])
let switch_uv = abs(switch_signed_uv)
print switch_uv
print switch_signed_uv
.endc
.end
