* Pixel bump unit: T against its upper and left neighbours

.subckt bumpunit T U L EN EN_N BL VBP VDD VSS

XBU T U COR EN_N VBP VDD VSS bump
XBL T L COR EN_N VBP VDD VSS bump

* output switch, stacked to hold the leakage of 15 idle units at ff_hot
XMO1 BL EN SW VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO2 SW EN COR VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimate, correlator drains to the switch
C_wire_cor COR VSS 2f

.ends bumpunit
