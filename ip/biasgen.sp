* BIAS GENERATOR
.subckt biasgen PB NB NBC VBP VBN VBNC PD VDD VSS

* CORE
* 4 um^2 unit of 50 nA, long for output resistance
XMP1a PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1b PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1c PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same unit, mirror side
XMP2a NBC PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2b NBC PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2c NBC PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode diode, sets the drains of XMN1 and its copies
XMN3 NBC NBC NB VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8 um^2 reference device of 150 nA
XMN1 NB NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* K = 8 copies of XMN1
XMN2a nk NB ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2b nk NB ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2c nk NB ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2d nk NB ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2e nk NB ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2f nk NB ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2g nk NB ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2h nk NB ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode of the K side, same as XMN3
XMN4 PB NBC nk VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* UT ln(8) plus moderate-inversion excess across 11 units of 40 kohm
XR1 ns nr1 VSS rppd w=0.5u l=77u
XR2 nr1 nr2 VSS rppd w=0.5u l=77u
XR3 nr2 nr3 VSS rppd w=0.5u l=77u
XR4 nr3 nr4 VSS rppd w=0.5u l=77u
XR5 nr4 nr5 VSS rppd w=0.5u l=77u
XR6 nr5 nr6 VSS rppd w=0.5u l=77u
XR7 nr6 nr7 VSS rppd w=0.5u l=77u
XR8 nr7 nr8 VSS rppd w=0.5u l=77u
XR9 nr8 nr9 VSS rppd w=0.5u l=77u
XR10 nr9 nr10 VSS rppd w=0.5u l=77u
XR11 nr10 VSS VSS rppd w=0.5u l=77u

* DECOUPLING OF THE SHARED LINES
* Every column brings its own diodes on VBP, VBN and VBNC (colbias), so each line's strength grows
* with its load. VBN carries no capacitor: a row swap kicks it through the loads' own capacitances,
* its column diodes bring it back within the step (array bench), and a capacitor would only have to
* be charged at start-up by the columns' 50 nA feeds.
* 2 pF against coupling from the preamp tails
XC5 VBNC VSS cap_cmim w=36.5u l=36.5u
* 2 pF against drain coupling of the bump tails
XC2 VDD VBP cap_cmim w=36.5u l=36.5u

* START-UP
* kick pulls PB down until run flips, narrow so the kick stays near 3 uA
XMS1 PB kick VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* two units sense the running core
XMS2a run PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2b run PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak hold of run, loses to XMS2 once PB falls; 20 um as a stack of two
XMS3a run kick s3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS3b s3 kick VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* hold of kick while run is low, off once run is high
XMS4 kick run s4 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* opens the hold in power-down, twenty times the W/L of XMS4 so that it does not weaken it
XMS6 s4 PD VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ends the kick once the core's NMOS side is up, small so its leakage loses to XMS4 at ff_hot
XMS5 kick NB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* kick and run held low in power-down, so that the start-up acts again when PD falls
* Minimum length, where the lv NMOS leaks least, so that they lose to XMS4 and XMS2.
XMS7 kick PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS8 run PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* at power-up kick follows VDD and run stays at VSS
XC3 VDD kick cap_cmim w=8u l=8u
XC4 run VSS cap_cmim w=8u l=8u

* POWER-DOWN
* inverter for the PMOS clamps, its PMOS long because it is off for the whole standby
XMPDN pd_n PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPDP pd_n PD VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamps of PB and VBP, 1 um long for low leakage while the core runs
XMCPB PB pd_n VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCVBP VBP pd_n VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamps of the NMOS lines at minimum length
* A longer lv NMOS leaks several times more at ff_hot, and these lines feed the array's 64 columns.
XMCNB NB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCNBC NBC PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCVBN VBN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCVBNC VBNC PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE ESTIMATES
Cw1 PB VSS 5f
Cw2 NB VSS 5f
Cw3 NBC VSS 3f
Cw4 VBP VSS 10f
Cw5 VBN VSS 10f
Cw6 VBNC VSS 10f
.ends biasgen
