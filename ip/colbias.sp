* Column bias: each column's own diodes on the shared bias lines

.subckt colbias PB NB NBC VBP VBN VBNC VDD VSS

* VBN
* one core unit, 50 nA
XMFN VBN PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* five bias units in series, so VBN is that of one unit at 250 nA
* The column's share of current stays small, and the stack's 20 um^2 holds its own mismatch.
XMDN1 VBN VBN dn1 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDN2 dn1 VBN dn2 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDN3 dn2 VBN dn3 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDN4 dn3 VBN dn4 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDN5 dn4 VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VBNC
* the same, for the preamp tails and the replica's loads
XMFC VBNC PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDC1 VBNC VBNC dc1 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDC2 dc1 VBNC dc2 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDC3 dc2 VBNC dc3 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDC4 dc3 VBNC dc4 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDC5 dc4 VBNC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VBP
* two bump tail units in series at 150 nA, so VBP is that of one unit at 300 nA
XMDP1 VBP VBP dp1 VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP2 dp1 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one copy of the core's reference device with its cascode
XMCP VBP NBC sp VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP sp NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE ESTIMATES
* each line across the 20 um column
Cw1 PB VSS 4f
Cw2 NB VSS 4f
Cw3 NBC VSS 4f
Cw4 VBP VSS 4f
Cw5 VBN VSS 4f
Cw6 VBNC VSS 4f

.ends colbias
