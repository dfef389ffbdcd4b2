* Bump column: 16 units and the replica at its foot

.subckt bumpcol OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14
+ OUT15 LIN0 LIN1 LIN2 LIN3 LIN4 LIN5 LIN6 LIN7 LIN8 LIN9 LIN10 LIN11 LIN12 LIN13 LIN14 LIN15
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN_N0 EN_N1 EN_N2 EN_N3
+ EN_N4 EN_N5 EN_N6 EN_N7 EN_N8 EN_N9 EN_N10 EN_N11 EN_N12 EN_N13 EN_N14 EN_N15 A B BL BLR VBP
+ VBN VDD VSS

* row 0 has no upper neighbour, so U is its own output
XU0 OUT0 OUT0 LIN0 EN0 EN_N0 BL VBP VBK VDD VSS bumpunit
XU1 OUT1 OUT0 LIN1 EN1 EN_N1 BL VBP VBK VDD VSS bumpunit
XU2 OUT2 OUT1 LIN2 EN2 EN_N2 BL VBP VBK VDD VSS bumpunit
XU3 OUT3 OUT2 LIN3 EN3 EN_N3 BL VBP VBK VDD VSS bumpunit
XU4 OUT4 OUT3 LIN4 EN4 EN_N4 BL VBP VBK VDD VSS bumpunit
XU5 OUT5 OUT4 LIN5 EN5 EN_N5 BL VBP VBK VDD VSS bumpunit
XU6 OUT6 OUT5 LIN6 EN6 EN_N6 BL VBP VBK VDD VSS bumpunit
XU7 OUT7 OUT6 LIN7 EN7 EN_N7 BL VBP VBK VDD VSS bumpunit
XU8 OUT8 OUT7 LIN8 EN8 EN_N8 BL VBP VBK VDD VSS bumpunit
XU9 OUT9 OUT8 LIN9 EN9 EN_N9 BL VBP VBK VDD VSS bumpunit
XU10 OUT10 OUT9 LIN10 EN10 EN_N10 BL VBP VBK VDD VSS bumpunit
XU11 OUT11 OUT10 LIN11 EN11 EN_N11 BL VBP VBK VDD VSS bumpunit
XU12 OUT12 OUT11 LIN12 EN12 EN_N12 BL VBP VBK VDD VSS bumpunit
XU13 OUT13 OUT12 LIN13 EN13 EN_N13 BL VBP VBK VDD VSS bumpunit
XU14 OUT14 OUT13 LIN14 EN14 EN_N14 BL VBP VBK VDD VSS bumpunit
XU15 OUT15 OUT14 LIN15 EN15 EN_N15 BL VBP VBK VDD VSS bumpunit

XREP A B BLR VBP VBK VBN VDD VSS replica

* keep-alive bias of every bump in the column
XKA VBN VBK VDD VSS keepalive

.ends bumpcol
