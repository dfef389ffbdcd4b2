* BIAS GENERATOR
.subckt biasgen VBP VBN VBNC VDD VSS

* CORE
* 4 um^2 unit of 50 nA, long for output resistance
XMP1a pg pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1b pg pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1c pg pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same unit, mirror side
XMP2a nc pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2b nc pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2c nc pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode diode, sets the drains of XMN1 and its copies
XMN3 nc nc n1 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8 um^2 reference device of 150 nA
XMN1 n1 n1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* K = 8 copies of XMN1
XMN2a nk n1 ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2b nk n1 ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2c nk n1 ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2d nk n1 ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2e nk n1 ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2f nk n1 ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2g nk n1 ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2h nk n1 ns VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode of the K side, same as XMN3
XMN4 pg nc nk VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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

* VBN OUTPUT
* five units give 250 nA
XMP3a VBN pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3b VBN pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3c VBN pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3d VBN pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3e VBN pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* interface diode
XMN5 VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 pF beside the gates of every pixel load, which sit on VBN at every row
* A row swap kicks VBN through the loads' own capacitances, by about 5 mV at tt with 64 columns, and it
* recovers within the step before the next read. The comparators and replicas take VBNC all the same.
XC1a VBN VSS cap_cmim w=41u l=41u
XC1b VBN VSS cap_cmim w=41u l=41u
XC1c VBN VSS cap_cmim w=41u l=41u
XC1d VBN VSS cap_cmim w=41u l=41u

* VBNC OUTPUT
* quiet copy of VBN for the preamp tails and the replica's follower loads
XMP5a VBNC pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5b VBNC pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5c VBNC pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5d VBNC pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5e VBNC pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* interface diode
XMN8 VBNC VBNC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 pF against coupling from the preamp tails
XC5 VBNC VSS cap_cmim w=36.5u l=36.5u

* VBP OUTPUT
* two copies of XMN1 with cascodes give 300 nA
XMN6a nba n1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN7a VBP nc nba VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN6b nbb n1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN7b VBP nc nbb VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* interface diode
XMP4 VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 pF against drain coupling of the bump tails
XC2 VDD VBP cap_cmim w=36.5u l=36.5u

* START-UP
* kick pulls pg down until run flips, narrow so the kick stays near 3 uA
XMS1 pg kick VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* two units sense the running core
XMS2a run pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2b run pg VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak hold of run, loses to XMS2 once pg falls; 20 um as a stack of two
XMS3a run kick s3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS3b s3 kick VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* hold of kick while run is low, off once run is high
XMS4 kick run VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ends the kick once VBN is up, small so its leakage loses to XMS4 at ff_hot
XMS5 kick VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* at power-up kick follows VDD and run stays at VSS
XC3 VDD kick cap_cmim w=8u l=8u
XC4 run VSS cap_cmim w=8u l=8u

* WIRE ESTIMATES
Cw1 pg VSS 5f
Cw2 n1 VSS 5f
Cw3 nc VSS 3f
Cw4 VBP VSS 10f
Cw5 VBN VSS 10f
Cw6 VBNC VSS 10f
.ends biasgen
