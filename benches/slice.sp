sawgrass-edge slice, 16-row step pattern read by the sequencer

.include ../ip/slice.sp
.include photodiode.inc
.include slice_pattern.inc
.include sequencer_io.inc

.option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2

* SUPPLIES AND REFERENCE
* The sequencer's buffers have their own supply so that slice power is read alone.
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* SLICE
XS SNA0 SNA1 SNA2 SNA3 SNA4 SNA5 SNA6 SNA7 SNA8 SNA9 SNA10 SNA11 SNA12 SNA13 SNA14 SNA15
+ SNB0 SNB1 SNB2 SNB3 SNB4 SNB5 SNB6 SNB7 SNB8 SNB9 SNB10 SNB11 SNB12 SNB13 SNB14 SNB15
+ WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ RSTIN0 RSTIN1 RSTIN2 RSTIN3 RSTIN4 RSTIN5 RSTIN6 RSTIN7 RSTIN8 RSTIN9 RSTIN10 RSTIN11 RSTIN12 RSTIN13 RSTIN14 RSTIN15
+ EQ CCLK VREF SEL0 SEL1 PD EDGEA EDGEB VDD 0 slice

* the left column's bit goes to a sequencer input of the array, here its bridge load
CEDGEA EDGEA 0 5f

* The bias generator has a zero-current state as well, and its start-up acts only in a
* transient, so the operating point is steered into the running state.
.nodeset v(xs.pb)={vdd-0.4} v(xs.nb)=0.2 v(xs.nbc)=0.45 v(xs.vbp)={vdd-0.4}
+ v(xs.vbn)=0.2 v(xs.xbias.kick)=0 v(xs.xbias.run)={vdd}

* hold latches start in a known state
.ic v(xs.xcmpa.q)=0 v(xs.xcmpa.qb)={vdd} v(xs.xcmpb.q)=0 v(xs.xcmpb.qb)={vdd}

* only what the measures read
.save v(BIT1) v(BIT2) v(BIT3) v(BIT4) v(BIT5) v(BIT6) v(BIT7) v(BIT8) v(BIT9) v(BIT10) v(BIT11)
+ v(BIT12) v(BIT13) v(BIT14) v(BIT15) i(VDD) i(VREFS)

* d_cosim advances Icarus before the analog step passes its truncation check, and a step rejected after
* that runs Icarus backwards (time reversal in the Icarus shim). The hook-up's step marks keep the steps
* short at every edge where the logic's outputs change, and the 50 ns limit is the clock's half period.
* A 25 ns limit gave the same bits and power to 0.0001 uW at tt, ss_cold and ff_hot in 1.6 times the
* time. It was set while this deck also ran at ten times tighter tolerances, where 50 ns met a reversal
* at EQ's falling edge, so such a run needs 25 ns again.
.tran 5n 320.2u 0 50n

* EDGE BITS AT THE END OF THE FRAME
.meas tran bit1 find v(BIT1) at=320.1u
.meas tran bit2 find v(BIT2) at=320.1u
.meas tran bit3 find v(BIT3) at=320.1u
.meas tran bit4 find v(BIT4) at=320.1u
.meas tran bit5 find v(BIT5) at=320.1u
.meas tran bit6 find v(BIT6) at=320.1u
.meas tran bit7 find v(BIT7) at=320.1u
.meas tran bit8 find v(BIT8) at=320.1u
.meas tran bit9 find v(BIT9) at=320.1u
.meas tran bit10 find v(BIT10) at=320.1u
.meas tran bit11 find v(BIT11) at=320.1u
.meas tran bit12 find v(BIT12) at=320.1u
.meas tran bit13 find v(BIT13) at=320.1u
.meas tran bit14 find v(BIT14) at=320.1u
.meas tran bit15 find v(BIT15) at=320.1u

* SLICE POWER OVER THE FRAME
.meas tran supply_ua avg i(VDD) from=0.2u to=320.2u
.meas tran reference_ua avg i(VREFS) from=0.2u to=320.2u
.meas tran power_uw param='-(supply_ua*vdd + reference_ua*vref)*1e6'

.end
