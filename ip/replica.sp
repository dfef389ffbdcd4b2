* Replica bump pair driven by the programmed difference

.subckt replica A B BLR VBP VBK VBN VDD VSS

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

* two bumps of two unit bumps each, one per sign of A-B, as two pixel units always read: their
* output switches always on and their COR pull-ups always off, so that each line carries the same
* leakage as a read unit
XR1 RA RB RB VDD VSS BLR VBP VBK VDD VSS bumpunit
XR2 RB RA RA VDD VSS BLR VBP VBK VDD VSS bumpunit

.ends replica
