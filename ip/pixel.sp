* 3T pixel: hard reset, source follower, row-biased load

.subckt pixel SN OUT RST_N WB VDD VSS

* hard reset, small to keep SN capacitance and feedthrough low
XMRST SN RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* follower, 2.1 um^2 for matching; narrow and long so that its VGS leaves the bump tail 4 UT
XMSF VDD SN OUT VSS sg13_lv_nmos w=0.3u l=7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* load, 4 um^2 for matching; wide so VDS,sat stays under 100 mV at the bottom of the range
XMLD OUT WB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire estimate, OUT to the three bump inputs it feeds
C_wire_out OUT VSS 8f

.ends pixel
