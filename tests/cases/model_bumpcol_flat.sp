* Part of an extracted bump column: the replica's output switches are the only devices on BLR
.subckt bumpcol OUT0 LIN0 EN0 EN_N0 A B BL BLR VBP VBN VDD VSS
X12 NET3 VSS BL VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X144 BLR VSS net_27_84_19_27 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u
+ pre_layout=0
X274 net_31_19_27 VSS net_14_375_42_02 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X511 net_31_19_27 VSS BLR VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X687 net_27_84_19_27 VSS net_14_375_22_37 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X71 xrep_ra A VDD VSS sg13_lv_nmos ad=0.1462p pd=1.54u as=0.1462p ps=1.54u w=0.43u l=10u pre_layout=0
X9 BLR VBN VSS VSS sg13_lv_nmos ad=0.1462p pd=1.54u as=0.1462p ps=1.54u w=0.43u l=10u pre_layout=0
Cw209 BLR xrep_ra 3.2229e-16
.ends
