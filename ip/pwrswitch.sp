* Power switch: thick-oxide header from VDD to a switched rail, off while PD is high

.subckt pwrswitch VDD VDDV PD VSS

* HEADER
* Thick oxide, because its 14 pA/um off at ff_hot is some 300 times under an lv PMOS, and the
* switched blocks' lv leakage (about 2.5 uA a slice at ff_hot) is what the standby must remove.
* 40 um in eight 5 um fingers: about 600 ohm at ss_cold, so a column's few uA drop a few mV.
* Its own well sits on VDD, and the switched blocks' wells on VDDV.
XMH VDDV PD VDD VDD sg13_hv_pmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* wire estimate, the switched rail across the 20 um column
Cw1 VDDV VSS 10f

.ends pwrswitch
