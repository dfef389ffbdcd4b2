* Keep-alive bias: VBK for the bumps' few-nA keep-alive devices

.subckt keepalive VBN VBK VDD VSS

* four load units in series on VBN, about a quarter of a unit's 250 nA
* The load unit is the pixel load's and the replica's; one column's stack sinks about 60 nA.
XMKN1 VBK VBN K1 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKN2 K1 VBN K2 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKN3 K2 VBN K3 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKN4 K3 VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ten copies of the keep-alive device as the diode, so each keep-alive carries a tenth, a few nA
* A keep-alive drawn 0.15u x 10u on VBP took 11 um of the row; this one is 1u x 1u.
XMKG1 VBK VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKG2 VBK VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKG3 VBK VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKG4 VBK VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKG5 VBK VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKG6 VBK VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKG7 VBK VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKG8 VBK VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKG9 VBK VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKG10 VBK VBK VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends keepalive
