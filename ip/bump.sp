* Delbruck bump: PMOS pair, NMOS mirror diodes, series correlator

.subckt bump IN1 IN2 COR EN_N VBP VDD VSS

* tail, two bias units for 0.6 uA
* At -40 C the threshold current is a few nA, and with one unit the bitline had not settled at the clock.
XMT1 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable switch, on with EN_N low; its drop is a few mV at 0.3 uA
XMEN CS EN_N TAIL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* holds CS up while the tail is off
XMKA CS VBP VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* keep-alive of each mirror diode, a few nA
* An idle row's followers have no load, so their outputs float high and the input pair passes
* nothing. Fed only through the pair, the idle diodes sat on femtoamps at ss_cold, which broke the
* operating point and left them to recharge at every read. The replica has the same feed.
XMKD1 D1 VBP VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKD2 D2 VBP VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input pair, 4 um^2 each; wide for a low VSG at the top of the range
XMI1 D1 IN1 CS VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMI2 D2 IN2 CS VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror diodes, 8 um^2 each because their error moves the sech^2 centre twice
XMD1 D1 D1 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2 D2 D2 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* correlator, two half-width series pairs in opposite order so that I1 and I2 enter alike
* The top device of a series pair carries drain-induced barrier lowering that the bottom one does not,
* which alone shifted the threshold by 10 mV between the signs of T-U.
XMC1 COR D1 MID1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 MID1 D2 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 COR D2 MID2 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC4 MID2 D1 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bump
