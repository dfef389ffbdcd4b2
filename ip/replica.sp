* Replica bump pair driven by the programmed difference

.subckt replica A B BLR VBP VBN VDD VSS

* followers, four pixel followers in parallel on each input, to halve their mismatch
XMFA1 VDD A RA VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.146p ad=0.146p ps=1.54u pd=1.54u
XMFA2 VDD A RA VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.146p ad=0.146p ps=1.54u pd=1.54u
XMFA3 VDD A RA VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.146p ad=0.146p ps=1.54u pd=1.54u
XMFA4 VDD A RA VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.146p ad=0.146p ps=1.54u pd=1.54u
XMFB1 VDD B RB VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.146p ad=0.146p ps=1.54u pd=1.54u
XMFB2 VDD B RB VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.146p ad=0.146p ps=1.54u pd=1.54u
XMFB3 VDD B RB VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.146p ad=0.146p ps=1.54u pd=1.54u
XMFB4 VDD B RB VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.146p ad=0.146p ps=1.54u pd=1.54u

* follower loads, the pixel's load at VBN, four on each input
XMLA1A RA VBN LA1A VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA1B LA1A VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA1C RA VBN LA1B VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA1D LA1B VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA2A RA VBN LA2A VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA2B LA2A VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA2C RA VBN LA2B VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA2D LA2B VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA3A RA VBN LA3A VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA3B LA3A VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA3C RA VBN LA3B VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA3D LA3B VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA4A RA VBN LA4A VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA4B LA4A VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA4C RA VBN LA4B VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA4D LA4B VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB1A RB VBN LB1A VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB1B LB1A VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB1C RB VBN LB1B VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB1D LB1B VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB2A RB VBN LB2A VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB2B LB2A VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB2C RB VBN LB2B VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB2D LB2B VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB3A RB VBN LB3A VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB3B LB3A VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB3C RB VBN LB3B VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB3D LB3B VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB4A RB VBN LB4A VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB4B LB4A VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB4C RB VBN LB4B VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB4D LB4B VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* two bumps of two unit bumps each, one per sign of A-B
XB1 RA RB COR1 VSS VBP VDD VSS bump
XB2 RA RB COR1 VSS VBP VDD VSS bump
XB3 RB RA COR2 VSS VBP VDD VSS bump
XB4 RB RA COR2 VSS VBP VDD VSS bump

* output switches, always on, as in the pixel unit
XMO1 SW1 VSS BLR VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO2 COR1 VSS SW1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO3 SW2 VSS BLR VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO4 COR2 VSS SW2 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COR pull-ups, always off, so that each line carries the same leakage as a read unit
XMPU1 COR1 VDD VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPU2 COR2 VDD VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends replica
