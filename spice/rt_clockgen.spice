.subckt rt_clockgen vdda vss ph ph_b phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b

* NON-OVERLAP LATCH
* Each side starts only after the far side's delayed phase, taken at the loaded output, has fallen.
* n1 = nor(ph_b, phi2d), series pull-up
XMA1 n1a ph_b vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA2 n1 phi2d n1a vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA3 n1 ph_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA4 n1 phi2d vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* n2 = nor(ph, phi1d), series pull-up
XMB1 n2a ph vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 n2 phi1d n2a vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3 n2 ph vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB4 n2 phi1d vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PHI1 CHAIN
* minimum inverter
XM10 a1 n1 vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM11 a1 n1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The non-overlap delay acts on the rising edge only: a long pull-up charges the cap, a short pull-down empties it.
* long pull-up sets the non-overlap
XM12 b1 a1 vdda vdda sg13_hv_pmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* fast turn-off
XM13 b1 a1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* delay capacitor
XC1 b1 vss cap_cmim w=4u l=4u
* small restoring inverters
XM14 c1 b1 vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM15 c1 b1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM16 d1 c1 vdda vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM17 d1 c1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* bottom-plate delay on the falling edge of phi1d
XM18 e1 d1 vdda vdda sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM19 e1 d1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2 e1 vss cap_cmim w=4u l=4u
XM20 f1 e1 vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM21 f1 e1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM22 g1 f1 vdda vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM23 g1 f1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* PHI2 CHAIN
XM30 a2 n2 vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM31 a2 n2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM32 b2 a2 vdda vdda sg13_hv_pmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM33 b2 a2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3 b2 vss cap_cmim w=4u l=4u
XM34 c2 b2 vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM35 c2 b2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM36 d2 c2 vdda vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM37 d2 c2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM38 e2 d2 vdda vdda sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM39 e2 d2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4 e2 vss cap_cmim w=4u l=4u
XM40 f2 e2 vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM41 f2 e2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM42 g2 f2 vdda vdda sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM43 g2 f2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* OUTPUT DRIVERS
* about 300 fF of switch gates and wire each
XM50 phi1 c1 vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM51 phi1 c1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM52 phi1_b d1 vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM53 phi1_b d1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM54 phi1d g1 vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM55 phi1d g1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM56 phi1d_b f1 vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM57 phi1d_b f1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM60 phi2 c2 vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM61 phi2 c2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM62 phi2_b d2 vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM63 phi2_b d2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM64 phi2d g2 vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM65 phi2d g2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM66 phi2d_b f2 vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM67 phi2d_b f2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
* about 30 um of first-metal route on each logic node
XCW1 n1 vss cparasitic c=5f
XCW2 n1a vss cparasitic c=5f
XCW3 n2 vss cparasitic c=5f
XCW4 n2a vss cparasitic c=5f
XCW5 a1 vss cparasitic c=5f
XCW6 a2 vss cparasitic c=5f
XCW7 c1 vss cparasitic c=5f
XCW8 c2 vss cparasitic c=5f
XCW9 d1 vss cparasitic c=5f
XCW10 d2 vss cparasitic c=5f
XCW11 f1 vss cparasitic c=5f
XCW12 f2 vss cparasitic c=5f
XCW13 g1 vss cparasitic c=5f
XCW14 g2 vss cparasitic c=5f
.ends rt_clockgen
