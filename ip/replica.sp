* Replica bump pair driven by the programmed difference

.subckt replica A B BLR VBP VBN VDD VSS

* followers, two pixel followers in parallel on each input
XMFA1 VDD A RA VSS sg13_lv_nmos w=0.3u l=7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFA2 VDD A RA VSS sg13_lv_nmos w=0.3u l=7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFB1 VDD B RB VSS sg13_lv_nmos w=0.3u l=7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFB2 VDD B RB VSS sg13_lv_nmos w=0.3u l=7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* follower loads, the pixel load at VBN
XMLA1 RA VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA2 RA VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB1 RB VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB2 RB VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* two bumps of two unit bumps each, one per sign of A-B
XB1 RA RB COR1 VSS VBP VDD VSS bump
XB2 RA RB COR1 VSS VBP VDD VSS bump
XB3 RB RA COR2 VSS VBP VDD VSS bump
XB4 RB RA COR2 VSS VBP VDD VSS bump

* output switches, always on, as in the pixel unit
XMO1 BLR VDD SW1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO2 SW1 VDD COR1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO3 BLR VDD SW2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO4 SW2 VDD COR2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
C_wire_ra RA VSS 4f
C_wire_rb RB VSS 4f

.ends replica
