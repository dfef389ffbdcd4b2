sawgrass-edge slice, standby current and wake-up through power-down

.include photodiode.inc

* standby currents are read in nA, so the current tolerance is 0.1 pA
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear

* SUPPLIES AND REFERENCE
* The bias copies read by the bench have their own supply, so that VDD carries the slice alone.
VDD VDD 0 {vdd}
VCOPY COPY 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* ROW LINES
* Every row is idle, with WORD, EN and RSTIN low, so that each is held in reset.
VIDLE IDLE 0 0
RWORD0 IDLE WORD0 2k
RWORD1 IDLE WORD1 2k
RWORD2 IDLE WORD2 2k
RWORD3 IDLE WORD3 2k
RWORD4 IDLE WORD4 2k
RWORD5 IDLE WORD5 2k
RWORD6 IDLE WORD6 2k
RWORD7 IDLE WORD7 2k
RWORD8 IDLE WORD8 2k
RWORD9 IDLE WORD9 2k
RWORD10 IDLE WORD10 2k
RWORD11 IDLE WORD11 2k
RWORD12 IDLE WORD12 2k
RWORD13 IDLE WORD13 2k
RWORD14 IDLE WORD14 2k
RWORD15 IDLE WORD15 2k
REN0 IDLE EN0 2k
REN1 IDLE EN1 2k
REN2 IDLE EN2 2k
REN3 IDLE EN3 2k
REN4 IDLE EN4 2k
REN5 IDLE EN5 2k
REN6 IDLE EN6 2k
REN7 IDLE EN7 2k
REN8 IDLE EN8 2k
REN9 IDLE EN9 2k
REN10 IDLE EN10 2k
REN11 IDLE EN11 2k
REN12 IDLE EN12 2k
REN13 IDLE EN13 2k
REN14 IDLE EN14 2k
REN15 IDLE EN15 2k
RRSTIN0 IDLE RSTIN0 2k
RRSTIN1 IDLE RSTIN1 2k
RRSTIN2 IDLE RSTIN2 2k
RRSTIN3 IDLE RSTIN3 2k
RRSTIN4 IDLE RSTIN4 2k
RRSTIN5 IDLE RSTIN5 2k
RRSTIN6 IDLE RSTIN6 2k
RRSTIN7 IDLE RSTIN7 2k
RRSTIN8 IDLE RSTIN8 2k
RRSTIN9 IDLE RSTIN9 2k
RRSTIN10 IDLE RSTIN10 2k
RRSTIN11 IDLE RSTIN11 2k
RRSTIN12 IDLE RSTIN12 2k
RRSTIN13 IDLE RSTIN13 2k
RRSTIN14 IDLE RSTIN14 2k
RRSTIN15 IDLE RSTIN15 2k

* COMPARATOR CONTROL AND CODE
* EQ joins each bitline to its replica line, the latch clock is low, and code 01 sets 120 mV.
VHIGH HIGH 0 {vdd}
REQ HIGH EQ 2k
RCLK IDLE CLK 2k
RSEL0 HIGH SEL0 2k
RSEL1 IDLE SEL1 2k

* POWER-DOWN
VPDS PDS 0 pwl(0 0 20u 0 20.001u {vdd} 220u {vdd} 220.001u 0)
RPD PDS PD 2k

* ROW DRIVERS
XRD0 WORD0 EN0 RSTIN0 WB0 ENO0 ENN0 RSTN0 VDD 0 rowdrv
XRD1 WORD1 EN1 RSTIN1 WB1 ENO1 ENN1 RSTN1 VDD 0 rowdrv
XRD2 WORD2 EN2 RSTIN2 WB2 ENO2 ENN2 RSTN2 VDD 0 rowdrv
XRD3 WORD3 EN3 RSTIN3 WB3 ENO3 ENN3 RSTN3 VDD 0 rowdrv
XRD4 WORD4 EN4 RSTIN4 WB4 ENO4 ENN4 RSTN4 VDD 0 rowdrv
XRD5 WORD5 EN5 RSTIN5 WB5 ENO5 ENN5 RSTN5 VDD 0 rowdrv
XRD6 WORD6 EN6 RSTIN6 WB6 ENO6 ENN6 RSTN6 VDD 0 rowdrv
XRD7 WORD7 EN7 RSTIN7 WB7 ENO7 ENN7 RSTN7 VDD 0 rowdrv
XRD8 WORD8 EN8 RSTIN8 WB8 ENO8 ENN8 RSTN8 VDD 0 rowdrv
XRD9 WORD9 EN9 RSTIN9 WB9 ENO9 ENN9 RSTN9 VDD 0 rowdrv
XRD10 WORD10 EN10 RSTIN10 WB10 ENO10 ENN10 RSTN10 VDD 0 rowdrv
XRD11 WORD11 EN11 RSTIN11 WB11 ENO11 ENN11 RSTN11 VDD 0 rowdrv
XRD12 WORD12 EN12 RSTIN12 WB12 ENO12 ENN12 RSTN12 VDD 0 rowdrv
XRD13 WORD13 EN13 RSTIN13 WB13 ENO13 ENN13 RSTN13 VDD 0 rowdrv
XRD14 WORD14 EN14 RSTIN14 WB14 ENO14 ENN14 RSTN14 VDD 0 rowdrv
XRD15 WORD15 EN15 RSTIN15 WB15 ENO15 ENN15 RSTN15 VDD 0 rowdrv

* LEFT COLUMN
* at the array's left edge L is tied to T
XPA0 SNA0 OUTA0 RSTN0 WB0 VBN VDD 0 pixel
XPA1 SNA1 OUTA1 RSTN1 WB1 VBN VDD 0 pixel
XPA2 SNA2 OUTA2 RSTN2 WB2 VBN VDD 0 pixel
XPA3 SNA3 OUTA3 RSTN3 WB3 VBN VDD 0 pixel
XPA4 SNA4 OUTA4 RSTN4 WB4 VBN VDD 0 pixel
XPA5 SNA5 OUTA5 RSTN5 WB5 VBN VDD 0 pixel
XPA6 SNA6 OUTA6 RSTN6 WB6 VBN VDD 0 pixel
XPA7 SNA7 OUTA7 RSTN7 WB7 VBN VDD 0 pixel
XPA8 SNA8 OUTA8 RSTN8 WB8 VBN VDD 0 pixel
XPA9 SNA9 OUTA9 RSTN9 WB9 VBN VDD 0 pixel
XPA10 SNA10 OUTA10 RSTN10 WB10 VBN VDD 0 pixel
XPA11 SNA11 OUTA11 RSTN11 WB11 VBN VDD 0 pixel
XPA12 SNA12 OUTA12 RSTN12 WB12 VBN VDD 0 pixel
XPA13 SNA13 OUTA13 RSTN13 WB13 VBN VDD 0 pixel
XPA14 SNA14 OUTA14 RSTN14 WB14 VBN VDD 0 pixel
XPA15 SNA15 OUTA15 RSTN15 WB15 VBN VDD 0 pixel
XBCA OUTA0 OUTA1 OUTA2 OUTA3 OUTA4 OUTA5 OUTA6 OUTA7 OUTA8 OUTA9 OUTA10 OUTA11 OUTA12 OUTA13
+ OUTA14 OUTA15 OUTA0 OUTA1 OUTA2 OUTA3 OUTA4 OUTA5 OUTA6 OUTA7 OUTA8 OUTA9 OUTA10 OUTA11 OUTA12
+ OUTA13 OUTA14 OUTA15 ENO0 ENO1 ENO2 ENO3 ENO4 ENO5 ENO6 ENO7 ENO8 ENO9 ENO10 ENO11 ENO12 ENO13
+ ENO14 ENO15 ENN0 ENN1 ENN2 ENN3 ENN4 ENN5 ENN6 ENN7 ENN8 ENN9 ENN10 ENN11 ENN12 ENN13 ENN14
+ ENN15 A B BLA BLRA VBP VBNC VDD 0 bumpcol
XCMPA BLA BLRA EQ CLK EDGEA PD VBNC VDD 0 comparator

* TARGET COLUMN
XPB0 SNB0 OUTB0 RSTN0 WB0 VBN VDD 0 pixel
XPB1 SNB1 OUTB1 RSTN1 WB1 VBN VDD 0 pixel
XPB2 SNB2 OUTB2 RSTN2 WB2 VBN VDD 0 pixel
XPB3 SNB3 OUTB3 RSTN3 WB3 VBN VDD 0 pixel
XPB4 SNB4 OUTB4 RSTN4 WB4 VBN VDD 0 pixel
XPB5 SNB5 OUTB5 RSTN5 WB5 VBN VDD 0 pixel
XPB6 SNB6 OUTB6 RSTN6 WB6 VBN VDD 0 pixel
XPB7 SNB7 OUTB7 RSTN7 WB7 VBN VDD 0 pixel
XPB8 SNB8 OUTB8 RSTN8 WB8 VBN VDD 0 pixel
XPB9 SNB9 OUTB9 RSTN9 WB9 VBN VDD 0 pixel
XPB10 SNB10 OUTB10 RSTN10 WB10 VBN VDD 0 pixel
XPB11 SNB11 OUTB11 RSTN11 WB11 VBN VDD 0 pixel
XPB12 SNB12 OUTB12 RSTN12 WB12 VBN VDD 0 pixel
XPB13 SNB13 OUTB13 RSTN13 WB13 VBN VDD 0 pixel
XPB14 SNB14 OUTB14 RSTN14 WB14 VBN VDD 0 pixel
XPB15 SNB15 OUTB15 RSTN15 WB15 VBN VDD 0 pixel
XBCB OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7 OUTB8 OUTB9 OUTB10 OUTB11 OUTB12 OUTB13
+ OUTB14 OUTB15 OUTA0 OUTA1 OUTA2 OUTA3 OUTA4 OUTA5 OUTA6 OUTA7 OUTA8 OUTA9 OUTA10 OUTA11 OUTA12
+ OUTA13 OUTA14 OUTA15 ENO0 ENO1 ENO2 ENO3 ENO4 ENO5 ENO6 ENO7 ENO8 ENO9 ENO10 ENO11 ENO12 ENO13
+ ENO14 ENO15 ENN0 ENN1 ENN2 ENN3 ENN4 ENN5 ENN6 ENN7 ENN8 ENN9 ENN10 ENN11 ENN12 ENN13 ENN14
+ ENN15 A B BLB BLRB VBP VBNC VDD 0 bumpcol
XCMPB BLB BLRB EQ CLK EDGEB PD VBNC VDD 0 comparator

* BIAS AND PROGRAMMED DIFFERENCE
* each column's own bias diodes on the shared lines
XCBA PB NB NBC VBP VBN VBNC VDD 0 colbias
XCBB PB NB NBC VBP VBN VBNC VDD 0 colbias
XBIAS PB NB NBC VBP VBN VBNC PD VDD 0 biasgen
XPD VREF A B SEL0 SEL1 PD VBP VDD 0 progdiff

* EDGE BIT LOADS
CEDGEA EDGEA 0 5f
CEDGEB EDGEB 0 5f

* SENSE NODES IN THE DARK
XDIODEA0 SNA0 0 photodiode current=0
XDIODEA1 SNA1 0 photodiode current=0
XDIODEA2 SNA2 0 photodiode current=0
XDIODEA3 SNA3 0 photodiode current=0
XDIODEA4 SNA4 0 photodiode current=0
XDIODEA5 SNA5 0 photodiode current=0
XDIODEA6 SNA6 0 photodiode current=0
XDIODEA7 SNA7 0 photodiode current=0
XDIODEA8 SNA8 0 photodiode current=0
XDIODEA9 SNA9 0 photodiode current=0
XDIODEA10 SNA10 0 photodiode current=0
XDIODEA11 SNA11 0 photodiode current=0
XDIODEA12 SNA12 0 photodiode current=0
XDIODEA13 SNA13 0 photodiode current=0
XDIODEA14 SNA14 0 photodiode current=0
XDIODEA15 SNA15 0 photodiode current=0
XDIODEB0 SNB0 0 photodiode current=0
XDIODEB1 SNB1 0 photodiode current=0
XDIODEB2 SNB2 0 photodiode current=0
XDIODEB3 SNB3 0 photodiode current=0
XDIODEB4 SNB4 0 photodiode current=0
XDIODEB5 SNB5 0 photodiode current=0
XDIODEB6 SNB6 0 photodiode current=0
XDIODEB7 SNB7 0 photodiode current=0
XDIODEB8 SNB8 0 photodiode current=0
XDIODEB9 SNB9 0 photodiode current=0
XDIODEB10 SNB10 0 photodiode current=0
XDIODEB11 SNB11 0 photodiode current=0
XDIODEB12 SNB12 0 photodiode current=0
XDIODEB13 SNB13 0 photodiode current=0
XDIODEB14 SNB14 0 photodiode current=0
XDIODEB15 SNB15 0 photodiode current=0

* BIAS COPIES
* a bump tail, a pixel load unit and a preamp tail unit, each drain held near its working level
XMTAIL TAIL VBP COPY COPY sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLOAD LOAD VBN 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPREAMP PREAMP VBNC 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VTAIL TAIL 0 {vdd-0.5}
VLOAD LOAD 0 {5*vdd/12}
VPREAMP PREAMP 0 {5*vdd/12}

* The bias generator also has a zero-current state, and its start-up acts only in a transient,
* so the operating point is steered into the running state.
.nodeset v(PB)={vdd-0.4} v(NB)=0.2 v(NBC)=0.45 v(VBP)={vdd-0.4} v(VBN)=0.2
+ v(xbias.kick)=0 v(xbias.run)={vdd}

* hold latches start in a known state
.ic v(xcmpa.q)=0 v(xcmpa.qb)={vdd} v(xcmpb.q)=0 v(xcmpb.qb)={vdd}

* PD is raised at 20 us and lowered at 220 us. The standby current is read over the last 50 us of
* power-down and, to show that it has settled, over the 50 us before.

.control
set num_threads=1
save i(VDD) i(VREFS) i(VTAIL) i(VLOAD) i(VPREAMP) v(A) v(B) v(EDGEA) v(EDGEB) v(xbias.kick)
tran 10n 260u 0 0.5u

* STANDBY CURRENT
meas tran supply_late avg i(VDD) from=170u to=220u
meas tran reference_late avg i(VREFS) from=170u to=220u
meas tran supply_early avg i(VDD) from=120u to=170u
meas tran reference_early avg i(VREFS) from=120u to=170u
meas tran edgea_standby max v(EDGEA) from=170u to=220u
meas tran edgeb_standby max v(EDGEB) from=170u to=220u
let standby_vdd_na = -1e9*supply_late
let standby_vref_na = -1e9*reference_late
let standby_early_na = -1e9*(supply_early + reference_early)
let total_late_na = standby_vdd_na + standby_vref_na
let edge_standby_mv = 1e3*0.5*(edgea_standby + edgeb_standby + abs(edgea_standby - edgeb_standby))

* a current still moving between the two windows prints nothing
if abs(total_late_na - standby_early_na) le (0.02*total_late_na + 1)
  let standby_na = total_late_na
  print standby_na
else
  echo "standby current still moving: from" $&standby_early_na "to" $&total_late_na "nA"
end
print standby_vdd_na
print standby_vref_na
print standby_early_na
print edge_standby_mv

* RUNNING VALUES, BEFORE POWER-DOWN
meas tran tail_run find i(VTAIL) at=19.9u
meas tran load_run find i(VLOAD) at=19.9u
meas tran preamp_run find i(VPREAMP) at=19.9u
meas tran a_run find v(A) at=19.9u
meas tran b_run find v(B) at=19.9u
meas tran tail_before find i(VTAIL) at=10u
meas tran load_before find i(VLOAD) at=10u
meas tran preamp_before find i(VPREAMP) at=10u
meas tran a_before find v(A) at=10u
meas tran b_before find v(B) at=10u
let dvp_run = a_run - b_run
let drift = abs(tail_before/tail_run - 1) + abs(load_before/load_run - 1) + abs(preamp_before/preamp_run - 1) + abs((a_before - b_before)/dvp_run - 1)

* WAKE-UP
* largest error of the four against the running values
let error = abs(i(VTAIL)/tail_run - 1)
let error = 0.5*(error + abs(i(VLOAD)/load_run - 1) + abs(error - abs(i(VLOAD)/load_run - 1)))
let error = 0.5*(error + abs(i(VPREAMP)/preamp_run - 1) + abs(error - abs(i(VPREAMP)/preamp_run - 1)))
let error = 0.5*(error + abs((v(A) - v(B))/dvp_run - 1) + abs(error - abs((v(A) - v(B))/dvp_run - 1)))
let last = length(error) - 1
meas tran error_standby find error at=219u
meas tran kick_wake max v(xbias.kick) from=220u to=230u

* A dead or drifting running state, a bias that did not stop, a wake-up without the start-up's kick
* or one that ends away from the running values prints nothing.
let running = (abs(tail_run) gt 50n) & (abs(load_run) gt 50n) & (abs(preamp_run) gt 50n) & (dvp_run gt 50m)
let steady = drift lt 1m
let parked = error_standby gt 0.5
let kicked = kick_wake gt 0.5
let ended = error[last] lt 0.02
if running & steady & parked & kicked & ended
  meas tran wake_cross when error=0.02 cross=last
  let wake_us = 1e6*(wake_cross - 220u)
  print wake_us
else
  echo "no wake-up: running" $&running "steady" $&steady "parked" $&parked "kicked" $&kicked "ended" $&ended
end
let tail_run_na = 1e9*abs(tail_run)
let load_run_na = 1e9*abs(load_run)
let preamp_run_na = 1e9*abs(preamp_run)
let dvp_run_mv = 1e3*dvp_run
let kick_wake_v = kick_wake
print tail_run_na
print load_run_na
print preamp_run_na
print dvp_run_mv
print kick_wake_v
.endc
.end
