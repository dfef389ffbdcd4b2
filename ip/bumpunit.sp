* Pixel bump unit: T against its upper and left neighbours

.subckt bumpunit T U L EN EN_N BL VBP VDD VSS

XBU T U COR EN_N VBP VDD VSS bump
XBL T L COR EN_N VBP VDD VSS bump

* output switch, stacked
XMO1 BL EN SW VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO2 SW EN COR VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COR pull-up while idle, long for low leakage while the unit is read
* An idle switch with COR near ground leaked 2 nA into BL at ff_hot whatever its size. With COR
* held at VDD the switch sees BL as its source and a gate 1 V below it, so 15 idle units are silent.
XMPU COR EN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire estimate, correlator drains to the switch
C_wire_cor COR VSS 2f

.ends bumpunit
