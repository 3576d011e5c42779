.subckt rt_clockgen vdda vss ph ph_b phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b

* Each output is driven off straight from ph or ph_b, and on by a ready gate that waits for the far side's
* delayed phase and then ramps slowly on its cap. The ph input in each ready gate or pull-up stack turns the
* driving-on device off before the other one turns on, so no driver conducts through on the slow ramp. An
* output floats on its load for the non-overlap time.

* READY GATES, PHI1 SIDE
* ready1 = nor(ph_b, phi2d), slow rise
XR1 ready1_mid ph_b vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* long pull-up and cap set the non-overlap after phi2d falls
XR2 ready1 phi2d ready1_mid vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1 ready1 vss cap_cmim w=7u l=7u
* minimum pull-downs
XR3 ready1 ph_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR4 ready1 phi2d vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ready1_b = nand(ph, phi2d_b), slow fall
* minimum pull-ups
XR5 ready1_b ph vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XR6 ready1_b phi2d_b vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* long pull-down and cap set the non-overlap after phi2d_b rises, matched to the ready1 ramp
XR7 ready1_b phi2d_b ready1_b_mid vss sg13_hv_nmos w=0.3u l=24u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR8 ready1_b_mid ph vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2 ready1_b vss cap_cmim w=7u l=7u

* READY GATES, PHI2 SIDE
* as on the phi1 side
XR11 ready2_mid ph vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XR12 ready2 phi1d ready2_mid vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3 ready2 vss cap_cmim w=7u l=7u
XR13 ready2 ph vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR14 ready2 phi1d vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR15 ready2_b ph_b vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XR16 ready2_b phi1d_b vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XR17 ready2_b phi1d_b ready2_b_mid vss sg13_hv_nmos w=0.3u l=24u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR18 ready2_b_mid ph_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4 ready2_b vss cap_cmim w=7u l=7u

* PHI1 DRIVERS
* about 300 fF of switch gates and wire each
* head shared by the phi1 and phi1d pull-ups, twice their width
XD1 head1 ready1_b vdda vdda sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XD2 phi1 ph_b head1 vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD3 phi1 ph_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4 phi1d ph_b head1 vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* weak pull-down, so phi1d falls a few ns after phi1
XD5 phi1d ph_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD6 phi1_b ph vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD7 phi1_b ready1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD8 phi1d_b ph vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD9 phi1d_b ready1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PHI2 DRIVERS
* as on the phi1 side
XD11 head2 ready2_b vdda vdda sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XD12 phi2 ph head2 vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD13 phi2 ph vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD14 phi2d ph head2 vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD15 phi2d ph vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD16 phi2_b ph_b vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD17 phi2_b ready2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD18 phi2d_b ph_b vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD19 phi2d_b ready2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
* about 30 um of first-metal route on each internal node
XCW1 ready1 vss cparasitic c=5f
XCW2 ready1_b vss cparasitic c=5f
XCW3 ready2 vss cparasitic c=5f
XCW4 ready2_b vss cparasitic c=5f
XCW5 ready1_mid vss cparasitic c=5f
XCW6 ready1_b_mid vss cparasitic c=5f
XCW7 ready2_mid vss cparasitic c=5f
XCW8 ready2_b_mid vss cparasitic c=5f
XCW9 head1 vss cparasitic c=5f
XCW10 head2 vss cparasitic c=5f
.ends rt_clockgen
