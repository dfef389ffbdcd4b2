* Two-column slice: left edge column, target column, row drivers and bias

.subckt slice SNA0 SNA1 SNA2 SNA3 SNA4 SNA5 SNA6 SNA7 SNA8 SNA9 SNA10 SNA11 SNA12 SNA13 SNA14
+ SNA15 SNB0 SNB1 SNB2 SNB3 SNB4 SNB5 SNB6 SNB7 SNB8 SNB9 SNB10 SNB11 SNB12 SNB13 SNB14 SNB15
+ WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14
+ WORD15 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 RSTIN0 RSTIN1
+ RSTIN2 RSTIN3 RSTIN4 RSTIN5 RSTIN6 RSTIN7 RSTIN8 RSTIN9 RSTIN10 RSTIN11 RSTIN12 RSTIN13
+ RSTIN14 RSTIN15 EQ CLK VREF SEL0 SEL1 PD EDGEA EDGEB VDD VSS

* ROW DRIVERS
XRD0 WORD0 EN0 RSTIN0 WB0 ENO0 ENN0 RSTN0 VDD VSS rowdrv
XRD1 WORD1 EN1 RSTIN1 WB1 ENO1 ENN1 RSTN1 VDD VSS rowdrv
XRD2 WORD2 EN2 RSTIN2 WB2 ENO2 ENN2 RSTN2 VDD VSS rowdrv
XRD3 WORD3 EN3 RSTIN3 WB3 ENO3 ENN3 RSTN3 VDD VSS rowdrv
XRD4 WORD4 EN4 RSTIN4 WB4 ENO4 ENN4 RSTN4 VDD VSS rowdrv
XRD5 WORD5 EN5 RSTIN5 WB5 ENO5 ENN5 RSTN5 VDD VSS rowdrv
XRD6 WORD6 EN6 RSTIN6 WB6 ENO6 ENN6 RSTN6 VDD VSS rowdrv
XRD7 WORD7 EN7 RSTIN7 WB7 ENO7 ENN7 RSTN7 VDD VSS rowdrv
XRD8 WORD8 EN8 RSTIN8 WB8 ENO8 ENN8 RSTN8 VDD VSS rowdrv
XRD9 WORD9 EN9 RSTIN9 WB9 ENO9 ENN9 RSTN9 VDD VSS rowdrv
XRD10 WORD10 EN10 RSTIN10 WB10 ENO10 ENN10 RSTN10 VDD VSS rowdrv
XRD11 WORD11 EN11 RSTIN11 WB11 ENO11 ENN11 RSTN11 VDD VSS rowdrv
XRD12 WORD12 EN12 RSTIN12 WB12 ENO12 ENN12 RSTN12 VDD VSS rowdrv
XRD13 WORD13 EN13 RSTIN13 WB13 ENO13 ENN13 RSTN13 VDD VSS rowdrv
XRD14 WORD14 EN14 RSTIN14 WB14 ENO14 ENN14 RSTN14 VDD VSS rowdrv
XRD15 WORD15 EN15 RSTIN15 WB15 ENO15 ENN15 RSTN15 VDD VSS rowdrv

* LEFT COLUMN
* at the array's left edge L is tied to T
XPA0 SNA0 OUTA0 RSTN0 WB0 VBN VDD VSS pixel
XPA1 SNA1 OUTA1 RSTN1 WB1 VBN VDD VSS pixel
XPA2 SNA2 OUTA2 RSTN2 WB2 VBN VDD VSS pixel
XPA3 SNA3 OUTA3 RSTN3 WB3 VBN VDD VSS pixel
XPA4 SNA4 OUTA4 RSTN4 WB4 VBN VDD VSS pixel
XPA5 SNA5 OUTA5 RSTN5 WB5 VBN VDD VSS pixel
XPA6 SNA6 OUTA6 RSTN6 WB6 VBN VDD VSS pixel
XPA7 SNA7 OUTA7 RSTN7 WB7 VBN VDD VSS pixel
XPA8 SNA8 OUTA8 RSTN8 WB8 VBN VDD VSS pixel
XPA9 SNA9 OUTA9 RSTN9 WB9 VBN VDD VSS pixel
XPA10 SNA10 OUTA10 RSTN10 WB10 VBN VDD VSS pixel
XPA11 SNA11 OUTA11 RSTN11 WB11 VBN VDD VSS pixel
XPA12 SNA12 OUTA12 RSTN12 WB12 VBN VDD VSS pixel
XPA13 SNA13 OUTA13 RSTN13 WB13 VBN VDD VSS pixel
XPA14 SNA14 OUTA14 RSTN14 WB14 VBN VDD VSS pixel
XPA15 SNA15 OUTA15 RSTN15 WB15 VBN VDD VSS pixel
XBCA OUTA0 OUTA1 OUTA2 OUTA3 OUTA4 OUTA5 OUTA6 OUTA7 OUTA8 OUTA9 OUTA10 OUTA11 OUTA12 OUTA13
+ OUTA14 OUTA15 OUTA0 OUTA1 OUTA2 OUTA3 OUTA4 OUTA5 OUTA6 OUTA7 OUTA8 OUTA9 OUTA10 OUTA11 OUTA12
+ OUTA13 OUTA14 OUTA15 ENO0 ENO1 ENO2 ENO3 ENO4 ENO5 ENO6 ENO7 ENO8 ENO9 ENO10 ENO11 ENO12 ENO13
+ ENO14 ENO15 ENN0 ENN1 ENN2 ENN3 ENN4 ENN5 ENN6 ENN7 ENN8 ENN9 ENN10 ENN11 ENN12 ENN13 ENN14
+ ENN15 A B BLA BLRA VBP VBNC VDD VSS bumpcol
XCMPA BLA BLRA EQ CLK EDGEA PD VBNC VDD VSS comparator

* TARGET COLUMN
XPB0 SNB0 OUTB0 RSTN0 WB0 VBN VDD VSS pixel
XPB1 SNB1 OUTB1 RSTN1 WB1 VBN VDD VSS pixel
XPB2 SNB2 OUTB2 RSTN2 WB2 VBN VDD VSS pixel
XPB3 SNB3 OUTB3 RSTN3 WB3 VBN VDD VSS pixel
XPB4 SNB4 OUTB4 RSTN4 WB4 VBN VDD VSS pixel
XPB5 SNB5 OUTB5 RSTN5 WB5 VBN VDD VSS pixel
XPB6 SNB6 OUTB6 RSTN6 WB6 VBN VDD VSS pixel
XPB7 SNB7 OUTB7 RSTN7 WB7 VBN VDD VSS pixel
XPB8 SNB8 OUTB8 RSTN8 WB8 VBN VDD VSS pixel
XPB9 SNB9 OUTB9 RSTN9 WB9 VBN VDD VSS pixel
XPB10 SNB10 OUTB10 RSTN10 WB10 VBN VDD VSS pixel
XPB11 SNB11 OUTB11 RSTN11 WB11 VBN VDD VSS pixel
XPB12 SNB12 OUTB12 RSTN12 WB12 VBN VDD VSS pixel
XPB13 SNB13 OUTB13 RSTN13 WB13 VBN VDD VSS pixel
XPB14 SNB14 OUTB14 RSTN14 WB14 VBN VDD VSS pixel
XPB15 SNB15 OUTB15 RSTN15 WB15 VBN VDD VSS pixel
XBCB OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7 OUTB8 OUTB9 OUTB10 OUTB11 OUTB12 OUTB13
+ OUTB14 OUTB15 OUTA0 OUTA1 OUTA2 OUTA3 OUTA4 OUTA5 OUTA6 OUTA7 OUTA8 OUTA9 OUTA10 OUTA11 OUTA12
+ OUTA13 OUTA14 OUTA15 ENO0 ENO1 ENO2 ENO3 ENO4 ENO5 ENO6 ENO7 ENO8 ENO9 ENO10 ENO11 ENO12 ENO13
+ ENO14 ENO15 ENN0 ENN1 ENN2 ENN3 ENN4 ENN5 ENN6 ENN7 ENN8 ENN9 ENN10 ENN11 ENN12 ENN13 ENN14
+ ENN15 A B BLB BLRB VBP VBNC VDD VSS bumpcol
XCMPB BLB BLRB EQ CLK EDGEB PD VBNC VDD VSS comparator

* BIAS AND PROGRAMMED DIFFERENCE
* each column's own bias diodes on the shared lines
XCBA PB NB NBC VBP VBN VBNC VDD VSS colbias
XCBB PB NB NBC VBP VBN VBNC VDD VSS colbias
XBIAS PB NB NBC VBP VBN VBNC PD VDD VSS biasgen
XPD VREF A B SEL0 SEL1 PD VBP VDD VSS progdiff

.ends slice
