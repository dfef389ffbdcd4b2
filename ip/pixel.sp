* 3T pixel: hard reset, source follower, row-switched load

.subckt pixel SN OUT RST_N WB VBN VDD VSS

* hard reset, long and narrow because its off current fights the photocurrent at ff_hot
XMRST SN RST_N VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* follower, 4.3 um^2 for matching, at the kit's 10 um length limit
* W/L of 1/23 keeps its VGS high enough to leave the bump tail 4 UT at the reset level.
XMSF VDD SN OUT VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.146p ad=0.146p ps=1.54u pd=1.54u

* load, two stacks of two bias units, so 16 um^2 carry one unit's current
* Its current error reaches OUT multiplied by gm(load)/gm(follower), about 2.6. A single 8u by 2u
* device has a lower threshold than the 4u by 1u unit that sets VBN, and drew three times the current.
* The gates stay on VBN at every row; only the row switch at the sources moves. Turning a row's
* load on and another's off in the swap still kicks VBN by a few mV through the gate-channel
* capacitance, and VBN recovers within the step (array bench).
XMLD1 OUT VBN LD1 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLD2 LD1 VBN LS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLD3 OUT VBN LD2 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLD4 LD2 VBN LS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* row switch at the load's source, on the logic line WB
* Minimum length for the highest threshold, so an idle row leaks least. Fully on, it drops under
* 0.1 mV at one unit's current, so the replica's loads need no copy of it.
XMSW LS WB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense-node capacitor, about 100 fF
* It dominates the sense node, so the photodiode's junction corners and the follower's gate coupling
* move the conversion gain by less than 20% between corners.
XCSN SN VSS cap_cmim w=8u l=8u

* wire estimate, OUT to the three bump inputs it feeds
C_wire_out OUT VSS 8f

.ends pixel
