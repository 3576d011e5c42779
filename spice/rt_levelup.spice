.subckt rt_levelup vddd vdda vss in out out_b

* INPUT INVERTER ON VDDD
* minimum logic devices
XMI1 in_b in vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2 in_b in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PULL-DOWN PAIR
* wide because the gates see only vddd
XMN1 qb in vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 q in_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CROSS-COUPLED LOADS
* long so the pair wins at 1.08 V
XMP1 qb q vdda vdda sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 q qb vdda vdda sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* KEEPER FOR VDDD ABSENT
* With vddd gone both pull-downs are off and the low node of the pair floats to mid-rail, where the first
* buffer stage draws about 44 uA at fast_hot. The keeper then pulls q high and qb low, as in rt_levelup_set.
* long diodes for a nA trickle
XMK1 k1 k1 vdda vdda sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK2 k2 k2 k1 vdda sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long keeper under the pull-down
XMK3 q vddd k2 vdda sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pulls qb down once q is high
XMK4 qb q vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT BUFFERS
* Each output is buffered from the node of its own polarity, so a falling output follows the pull-down of the pair
* and a rising one waits for the slower pull-up. Falling edges therefore lead rising ones.
* small first stage
XMB1 q_n q vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB2 q_n q vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB3 qb_n qb vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB4 qb_n qb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drives about 100 fF of switch gates
XMB5 out q_n vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB6 out q_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB7 out_b qb_n vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB8 out_b qb_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* About 30 um of first-metal route on each internal node. Without these loads the whole conversion at
* fast_hot stopped with a time step too small at a strobe edge, at an internal node of the pd shifter.
XCW1 in_b vss cparasitic c=5f
XCW2 q vss cparasitic c=5f
XCW3 qb vss cparasitic c=5f
XCW4 q_n vss cparasitic c=5f
XCW5 qb_n vss cparasitic c=5f
.ends rt_levelup
