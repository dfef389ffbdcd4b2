* Delbruck bump: PMOS pair, NMOS mirror diodes, series correlator

.subckt bump IN1 IN2 COR EN_N VBP VBK VDD VSS

* tail, two bias units for 0.6 uA, drawn as one 4u x 2u finger
* At -40 C the threshold current is a few nA, and with one unit the bitline had not settled at the clock.
XMT1 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable switch, on with EN_N low; 1 um wide, so that its strips hold two tracks of the row, with half
* the drop of the 0.5 um switch before it
XMEN CS EN_N TAIL VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keep-alives on VBK, a few nA each (ip/keepalive.sp sets it); 1u x 1u, so that a 20 um pixel has room
* MKA holds CS up while the tail is off.
* MKD1 and MKD2 feed the mirror diodes. An idle row's followers have no load, so their outputs float
* high and the input pair passes nothing. Fed only through the pair, the idle diodes sat on
* femtoamps at ss_cold, which broke the operating point and left them to recharge at every read.
* The replica has the same feed.
XMKA CS VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKD1 D1 VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKD2 D2 VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 4 um^2 each; wide for a low VSG at the top of the range, drawn as two 4 um fingers
XMI1 D1 IN1 CS VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMI2 D2 IN2 CS VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror diodes, 4 um^2 each, drawn as two 2 um fingers
* Their error moves the sech^2 centre about twice as much as the pair's. At 8 um^2 the unit did not
* fit 20 x 16 um; halving these and the correlators moved sigma over 40 paired seeds at tt from
* 7.23 to 7.63 mV, and the drawn column's is 7.55 mV over 200 seeds (doc/mismatch.rst).
XMD1 D1 D1 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2 D2 D2 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* correlator, two half-width series pairs in opposite order so that I1 and I2 enter alike
* The top device of a series pair carries drain-induced barrier lowering that the bottom one does not,
* which alone shifted the threshold by 10 mV between the signs of T-U.
* Each 2u x 1u, keeping the mirror's ratio of W/L (half a diode's).
XMC1 COR D1 MID1 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 MID1 D2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 COR D2 MID2 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC4 MID2 D1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bump
