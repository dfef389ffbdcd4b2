.subckt rowdrv WORD EN RST_IN WB EN_OUT EN_N RST_N VDD VSS

* WORD BUFFER
* minimum, drives the second stage only
XMW1N WORD_N WORD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the NMOS width for a balanced edge
XMW1P WORD_N WORD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* WB drives the load switches of 64 pixels and 1.3 mm of row line, about 0.4 pF, in about 2 ns
XMW2N WB WORD_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the NMOS width for a balanced edge
XMW2P WB WORD_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ENABLE BUFFER
* EN_N drives the enable and output switches of 64 units and the row line, about 0.6 pF
XMEN1N EN_N EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the NMOS width for a balanced edge
XMEN1P EN_N EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* EN_OUT drives the idle pull-ups of 64 units and the row line, about 0.35 pF
XMEN2N EN_OUT EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* twice the NMOS width for a balanced edge
XMEN2P EN_OUT EN_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET BUFFER
* minimum, drives the second stage only
XMRS1N RST_MID RST_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the NMOS width for a balanced edge
XMRS1P RST_MID RST_IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* RST_N drives the reset gates of 64 pixels and the row line, about 0.35 pF
XMRS2N RST_N RST_MID VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the NMOS width for a balanced edge
XMRS2P RST_N RST_MID VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* WIRE ESTIMATES
* wire estimate, 40 um across two columns
C_wire_wb WB VSS 8f
* wire estimate, 40 um across two columns
C_wire_en EN_OUT VSS 8f
* wire estimate, 40 um across two columns
C_wire_en_n EN_N VSS 8f
* wire estimate, 40 um across two columns
C_wire_rst RST_N VSS 8f

.ends rowdrv
