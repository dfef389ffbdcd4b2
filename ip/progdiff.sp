* VREF DIVIDER
.subckt progdiff_divider VREF REF CAS RUN VSS
* twenty 60 kohm units, REF at 1/2 and CAS at 3/10 of VREF
XR11 VREF t1 VSS rppd w=0.5u l=115.5u
XR12 t1 t2 VSS rppd w=0.5u l=115.5u
XR13 t2 t3 VSS rppd w=0.5u l=115.5u
XR14 t3 t4 VSS rppd w=0.5u l=115.5u
XR15 t4 t5 VSS rppd w=0.5u l=115.5u
XR16 t5 t6 VSS rppd w=0.5u l=115.5u
XR17 t6 t7 VSS rppd w=0.5u l=115.5u
XR18 t7 t8 VSS rppd w=0.5u l=115.5u
XR19 t8 t9 VSS rppd w=0.5u l=115.5u
XR110 t9 REF VSS rppd w=0.5u l=115.5u
XR21 REF m1 VSS rppd w=0.5u l=115.5u
XR22 m1 m2 VSS rppd w=0.5u l=115.5u
XR23 m2 m3 VSS rppd w=0.5u l=115.5u
XR24 m3 CAS VSS rppd w=0.5u l=115.5u
XR31 CAS b1 VSS rppd w=0.5u l=115.5u
XR32 b1 b2 VSS rppd w=0.5u l=115.5u
XR33 b2 b3 VSS rppd w=0.5u l=115.5u
XR34 b3 b4 VSS rppd w=0.5u l=115.5u
XR35 b4 b5 VSS rppd w=0.5u l=115.5u
XR36 b5 foot VSS rppd w=0.5u l=115.5u
* foot switch, opens the divider in power-down
* About 0.2 kohm against 1.2 Mohm, so it moves REF and A-B by under 0.02%.
XMRUN foot RUN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw1 REF VSS 5f
Cw2 CAS VSS 5f
.ends progdiff_divider

* OTA
.subckt progdiff_ota REF CAS FB GATE PD VBP VDD VSS
* interface tail device, 300 nA
XMT1 tail VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 64 um^2 inputs, weak inversion and low offset
XMA p1 REF tail VDD sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB p2 FB tail VDD sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* CAS sits 120 mV under REF, so the inputs keep about 120 mV of VSD at every corner
XMC1 x CAS p1 VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC2 GATE CAS p2 VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 16 um^2 mirror, long to lift x above the cascode drop; 16 um as stacks of two
XMN1a y x y1 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1b y1 x VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2a z x z1 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2b z1 x VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NMOS cascodes, because a bare lv NMOS gives a gain under 100
XMN3 x VC y VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 GATE VC z VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode bias, 300 nA into a narrow diode
XMT2 VC VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5a VC VC vc1 VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN5b vc1 VC VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2 pF dominant pole
XC1 GATE VSS cap_cmim w=36.5u l=36.5u
* GATE clamp
* In power-down the tail is off and C1 would hold GATE, and with it the output branch's 1 uA,
* for milliseconds. Narrow, so that its leakage into GATE, a few nA at ff_hot, stays far under the
* OTA's 300 nA.
XMOFF GATE PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw1 GATE VSS 5f
Cw2 FB VSS 5f
.ends progdiff_ota

* OUTPUT BRANCH
.subckt progdiff_output GATE FB A B TAP0_N TAP1_N TAP2_N TAP3_N VDD VSS
* wide for a low VGS, keeps GATE inside the OTA output range
XMP t3 GATE FB VSS sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* R1, 15 units of 20 kohm, 1 uA at 0.3 V
* Low enough that the gate leakage of 64 columns of replica followers on A and B (about 12 nA each at
* ff_hot) moves A - B by about 1.4 mV through R2. With 40 kohm units it moved it by 2.8 mV.
XR11 FB r1 VSS rppd w=0.5u l=38.5u
XR12 r1 r2 VSS rppd w=0.5u l=38.5u
XR13 r2 r3 VSS rppd w=0.5u l=38.5u
XR14 r3 r4 VSS rppd w=0.5u l=38.5u
XR15 r4 r5 VSS rppd w=0.5u l=38.5u
XR16 r5 r6 VSS rppd w=0.5u l=38.5u
XR17 r6 r7 VSS rppd w=0.5u l=38.5u
XR18 r7 r8 VSS rppd w=0.5u l=38.5u
XR19 r8 r9 VSS rppd w=0.5u l=38.5u
XR110 r9 r10 VSS rppd w=0.5u l=38.5u
XR111 r10 r11 VSS rppd w=0.5u l=38.5u
XR112 r11 r12 VSS rppd w=0.5u l=38.5u
XR113 r12 r13 VSS rppd w=0.5u l=38.5u
XR114 r13 r14 VSS rppd w=0.5u l=38.5u
XR115 r14 VSS VSS rppd w=0.5u l=38.5u
* R2, taps at 4.5, 6, 7.5 and 9 units below A: 90, 120, 150 and 180 mV
* Each half unit is two units in parallel, so every setting stays a ratio of one rppd unit.
XR21 A d1 VSS rppd w=0.5u l=38.5u
XR22 d1 d2 VSS rppd w=0.5u l=38.5u
XR23 d2 d3 VSS rppd w=0.5u l=38.5u
XR24 d3 d4 VSS rppd w=0.5u l=38.5u
XR25a d4 t0 VSS rppd w=0.5u l=38.5u
XR25b d4 t0 VSS rppd w=0.5u l=38.5u
XR26 t0 d5 VSS rppd w=0.5u l=38.5u
XR27a d5 t1 VSS rppd w=0.5u l=38.5u
XR27b d5 t1 VSS rppd w=0.5u l=38.5u
XR28 t1 d6 VSS rppd w=0.5u l=38.5u
XR29a d6 t2 VSS rppd w=0.5u l=38.5u
XR29b d6 t2 VSS rppd w=0.5u l=38.5u
XR210 t2 d7 VSS rppd w=0.5u l=38.5u
XR211a d7 t3 VSS rppd w=0.5u l=38.5u
XR211b d7 t3 VSS rppd w=0.5u l=38.5u
* R3, 5 units, 100 mV
XR31 VDD u1 VSS rppd w=0.5u l=38.5u
XR32 u1 u2 VSS rppd w=0.5u l=38.5u
XR33 u2 u3 VSS rppd w=0.5u l=38.5u
XR34 u3 u4 VSS rppd w=0.5u l=38.5u
XR35 u4 A VSS rppd w=0.5u l=38.5u
* TAP SWITCHES
* The ratio's current stays in the string; a switch carries only the followers' gate current on B.
* With 64 columns' followers on B the 120 mV tap's switch drops 14 uV at ff_hot (array start-up bench).
XMS0 t0 TAP0_N B VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1 t1 TAP1_N B VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 t2 TAP2_N B VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3 t3 TAP3_N B VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wire estimates, lines to the replica
Cw1 A VSS 20f
Cw2 B VSS 20f
Cw3 t0 VSS 2f
Cw4 t1 VSS 2f
Cw5 t2 VSS 2f
Cw6 t3 VSS 2f
.ends progdiff_output

* CODE DECODER
* one NAND2 a tap, low on the selected one
.subckt progdiff_code SEL0 SEL1 TAP0_N TAP1_N TAP2_N TAP3_N VDD VSS
XMI0N s0n SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI0P s0n SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N s1n SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P s1n SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0 s1n s0n TAP0_N VDD VSS progdiff_nand
XN1 s1n SEL0 TAP1_N VDD VSS progdiff_nand
XN2 SEL1 s0n TAP2_N VDD VSS progdiff_nand
XN3 SEL1 SEL0 TAP3_N VDD VSS progdiff_nand
.ends progdiff_code

.subckt progdiff_nand IN1 IN2 OUT VDD VSS
XMN1 OUT IN1 mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 mid IN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 OUT IN1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 OUT IN2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends progdiff_nand

* PROGRAMMED DIFFERENCE
.subckt progdiff VREF A B SEL0 SEL1 PD VBP VDD VSS
xdivider VREF REF CAS RUN VSS progdiff_divider
xota REF CAS FB GATE PD VBP VDD VSS progdiff_ota
xoutput GATE FB A B TAP0_N TAP1_N TAP2_N TAP3_N VDD VSS progdiff_output
xcode SEL0 SEL1 TAP0_N TAP1_N TAP2_N TAP3_N VDD VSS progdiff_code
* power-down inverter
XMRN RUN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRP RUN PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends progdiff
