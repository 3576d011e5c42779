.subckt rt_levelup_set vddd vdda vss in in_b out out_b

* PULL-DOWN PAIR
* wide because the gates see only vddd
XMN1 qb in vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 q in_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CROSS-COUPLED LOADS
* long so the pair wins at 1.08 V
XMP1 qb q vdda vdda sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 q qb vdda vdda sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* KEEPER FOR VDDD ABSENT
* The keeper gate sits on vddd and its source two diode drops below vdda, so it is nearly off while vddd is up
* and pulls q high once vddd is gone. It conducts only while q is low, so out = 1 draws no current.
* long diodes for a nA trickle
XMK1 k1 k1 vdda vdda sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK2 k2 k2 k1 vdda sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long keeper under the pull-down
XMK3 q vddd k2 vdda sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pulls qb down once q is high
XMK4 qb q vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER-UP BIAS
* q is coupled to vdda and qb to vss, so a vdda ramp with vddd absent starts the pair in the set state.
* about 6 fF each, as much as the pair's own gates
XCC1 q vdda cap_cmim w=2u l=2u
XCC2 qb vss cap_cmim w=2u l=2u

* OUTPUT INVERTERS
* One stage a side, from the node of the other polarity, so a rising output follows the fast pull-down of the
* pair and a falling one waits for the pull-up. The front end's steering and the chopper order their own edges.
* drives about 100 fF of switch gates
XMB1 out qb vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 out qb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3 out_b q vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB4 out_b q vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* About 30 um of first-metal route on each internal node. Without these loads the whole conversion at
* fast_hot stopped with a time step too small at a strobe edge, at an internal node of the pd shifter.
XCW1 q vss cparasitic c=5f
XCW2 qb vss cparasitic c=5f
.ends rt_levelup_set
