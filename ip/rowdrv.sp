.subckt rowdrv WORD EN RST_IN WB EN_OUT EN_N RST_N VBN VDD VSS

* WORD BUFFER
* minimum, drives the second stage and one NOR input
XMW1N WORD_N WORD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the NMOS width for a balanced edge
XMW1P WORD_N WORD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* minimum, drives the pass gate and one NOR input
XMW2N WORD_P WORD_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the NMOS width for a balanced edge
XMW2P WORD_P WORD_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* PULL-DOWN GATE
* The pull-down gate is NOR(WORD, WORD_P), so it turns on only after the pass
* gate is off and turns off before the pass gate is on. VBN is never shorted to VSS.
* minimum, drives one small gate
XMPDN1 PD WORD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* minimum, drives one small gate
XMPDN2 PD WORD_P VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* series pair, wider to offset the stack
XMPDP1 PD_MID WORD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* series pair, wider to offset the stack
XMPDP2 PD WORD_P PD_MID VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* WB SWITCH
* Pass and clamp use minimum length on purpose. The halo implant gives them the
* highest threshold, so they leak about 0.2 nA from VBN at ff_hot where L=0.5u leaks 3 nA.
* pass, settles WB to 99% of VBN in under 3 ns
XMPASS WB WORD_P VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamp, only holds WB against the pass leakage
XMCLAMP WB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ENABLE BUFFER
* small, drives the EN_N switches of two columns and the second stage
XMEN1N EN_N EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* twice the NMOS width for a balanced edge
XMEN1P EN_N EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* small, drives the output switches of two columns
XMEN2N EN_OUT EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* twice the NMOS width for a balanced edge
XMEN2P EN_OUT EN_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET BUFFER
* minimum, drives the second stage only
XMRS1N RST_MID RST_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the NMOS width for a balanced edge
XMRS1P RST_MID RST_IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* minimum, two small reset gates and wire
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
