progdiff loop stability, Middlebrook's double injection at the OTA feedback input

.option rshunt=1e15 reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear

* SUPPLY AND REFERENCE
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 10
vreference vref_source 0 {vref}
rreference vref_source vref 1k

* BIAS
xbias pb nb nbc vbp vbn vbnc 0 vdd 0 biasgen
xcolumn_bias_a pb nb nbc vbp vbn vbnc vdd 0 colbias
xcolumn_bias_b pb nb nbc vbp vbn vbnc vdd 0 colbias

* LOOP, BROKEN BETWEEN R1 AND THE OTA INPUT
xdivider vref ref cascode vdd 0 progdiff_divider
xota ref cascode fb_in gate 0 vbp vdd 0 progdiff_ota
xoutput gate fb_out a b tap0_n tap1_n tap2_n tap3_n vdd 0 progdiff_output
* code 1, 120 mV
xcode vdd 0 tap0_n tap1_n tap2_n tap3_n vdd 0 progdiff_code
vinject fb_in fb_out dc 0 ac 1
iinject 0 fb_in dc 0 ac 0

* CLOSED-LOOP CELL FOR A - B
vreference_cell vref_cell_source 0 {vref}
rreference_cell vref_cell_source vref_cell 1k
xpd vref_cell a_cell b_cell vdd 0 0 vbp vdd 0 progdiff

* BUMP COLUMNS ON A AND B
* Each loop drives the bump columns of both slice columns, every unit idle, with the replica at the
* foot of each. Between reads EQ joins BL to BLR, which carries the comparator's two diode loads behind
* their always-on switches.
.subckt replica_line_load BLR VDD VSS
xload1 BLR BLR source1 VDD sg13_lv_pmos w=6u l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload2 BLR BLR source2 VDD sg13_lv_pmos w=6u l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xswitch1 source1 VSS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswitch2 source2 VSS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_bl BLR VSS 20f
cwire_blr BLR VSS 20f
.ends replica_line_load
xcolumn_a pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels
+ pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ a b bl_a bl_a vbp vbnc vdd 0 bumpcol
xcolumn_b pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels
+ pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ a b bl_b bl_b vbp vbnc vdd 0 bumpcol
xline_a bl_a vdd 0 replica_line_load
xline_b bl_b vdd 0 replica_line_load
xcolumn_a_cell pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels
+ pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ a_cell b_cell bl_a_cell bl_a_cell vbp vbnc vdd 0 bumpcol
xcolumn_b_cell pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels
+ pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels pixels
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ a_cell b_cell bl_b_cell bl_b_cell vbp vbnc vdd 0 bumpcol
xline_a_cell bl_a_cell vdd 0 replica_line_load
xline_b_cell bl_b_cell vdd 0 replica_line_load
* outputs of idle pixels, whose followers are off
rpixels_top vdd pixels 2.5meg
rpixels_bottom pixels 0 7.5meg

* The bias generator has a zero-current state, so the operating point is steered to the running one.
.nodeset v(pb)={vdd-0.4} v(nb)=0.2 v(nbc)=0.45 v(vbp)={vdd-0.4} v(vbn)=0.2 v(xbias.kick)=0 v(xbias.run)={vdd}

.control
set num_threads=1
op
let closed_error = abs(v(ref) - v(fb_out))
let dvp_mv = 1000*(v(a_cell) - v(b_cell))

* VOLTAGE INJECTION
ac dec 20 0.1 1g
* CURRENT INJECTION
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 0.1 1g

* Tv from the voltage run, Ti = (current into fb_out)/(current into fb_in) from the current run
* 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)
let tv = -ac1.v(fb_out)/ac1.v(fb_in)
let ti = vinject#branch/(1 - vinject#branch)
let loop = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
meas ac gain_low find loop_db at=1

* a loop that is not regulating prints nothing
if op1.closed_error lt 10m
  let pm_deg = 180 + phase_at_unity
  let loop_gain_db = gain_low
  let unity_khz = unity_hz/1000
  print pm_deg
  print loop_gain_db
  print unity_khz
  let dvp_mv = op1.dvp_mv
  print dvp_mv
else
  echo "loop not regulating: no figures"
end

.endc
.end
