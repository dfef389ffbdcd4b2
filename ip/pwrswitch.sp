* Power switch: PMOS header from VDD to a switched rail, off while PD is high

.subckt pwrswitch VDD VDDV PD VSS

* HEADER
* 1 um long, because an off lv PMOS leaks 0.14 nA/um at ff_hot there against 4.3 nA/um at minimum
* length, and the switched blocks' leakage (about 2.5 uA a slice at ff_hot) is what it removes.
* 24 um in six 4 um fingers: about 570 ohm at ss_cold, so a column's few uA drop a few mV.
* A thick-oxide header leaked ten times less but slowed every operating point at ss_cold several times.
* Its own well sits on VDD, and the switched blocks' wells on VDDV.
XMH VDDV PD VDD VDD sg13_lv_pmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* wire estimate, the switched rail across the 20 um column
Cw1 VDDV VSS 10f

.ends pwrswitch
