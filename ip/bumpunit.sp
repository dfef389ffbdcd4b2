* Pixel bump unit: T against its upper and left neighbours

.subckt bumpunit T U L EN EN_N BL VBP VBK VDD VSS

XBU T U COR EN_N VBP VBK VDD VSS bump
XBL T L COR EN_N VBP VBK VDD VSS bump

* output switch, stacked PMOS on EN_N
* BL is the higher side, so a PMOS switch is fully on. An NMOS switch with its gate at VDD sat in
* weak inversion at ss_cold, and the unit's own correlator drain took 0.7 us to come down from VDD.
XMO1 SW EN_N BL VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO2 COR EN_N SW VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COR pull-up while idle, long for low leakage while the unit is read
* An idle switch then has its gate and its source (COR) both at VDD, so it stays off. The charge
* that COR brings to BL when the unit turns on lands while EQ still joins BL and BLR.
XMPU COR EN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends bumpunit
