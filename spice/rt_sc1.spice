.subckt rt_sc1 vdda vss qa qb vcm oinp oinn ooutp ooutn y1p y1n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b bs bs_b swap swap_b order order_b rst rst_b

* SAMPLING CAPACITORS
* Each unit is 50 fF (5.72 um square), set by kT/C noise. The sampling disturbance of the diode
* nodes settles about 60 time constants before the sample, so it does not bound the unit.
* half A, twelve DVBE units and one VBE unit
XCDA1 topa dvbea cap_cmim w=5.72u l=5.72u
XCDA2 topa dvbea cap_cmim w=5.72u l=5.72u
XCDA3 topa dvbea cap_cmim w=5.72u l=5.72u
XCDA4 topa dvbea cap_cmim w=5.72u l=5.72u
XCDA5 topa dvbea cap_cmim w=5.72u l=5.72u
XCDA6 topa dvbea cap_cmim w=5.72u l=5.72u
XCDA7 topa dvbea cap_cmim w=5.72u l=5.72u
XCDA8 topa dvbea cap_cmim w=5.72u l=5.72u
XCDA9 topa dvbea cap_cmim w=5.72u l=5.72u
XCDA10 topa dvbea cap_cmim w=5.72u l=5.72u
XCDA11 topa dvbea cap_cmim w=5.72u l=5.72u
XCDA12 topa dvbea cap_cmim w=5.72u l=5.72u
XCEA1 topa vbea cap_cmim w=5.72u l=5.72u
* half B, twelve DVBE units and one VBE unit
XCDB1 topb dvbeb cap_cmim w=5.72u l=5.72u
XCDB2 topb dvbeb cap_cmim w=5.72u l=5.72u
XCDB3 topb dvbeb cap_cmim w=5.72u l=5.72u
XCDB4 topb dvbeb cap_cmim w=5.72u l=5.72u
XCDB5 topb dvbeb cap_cmim w=5.72u l=5.72u
XCDB6 topb dvbeb cap_cmim w=5.72u l=5.72u
XCDB7 topb dvbeb cap_cmim w=5.72u l=5.72u
XCDB8 topb dvbeb cap_cmim w=5.72u l=5.72u
XCDB9 topb dvbeb cap_cmim w=5.72u l=5.72u
XCDB10 topb dvbeb cap_cmim w=5.72u l=5.72u
XCDB11 topb dvbeb cap_cmim w=5.72u l=5.72u
XCDB12 topb dvbeb cap_cmim w=5.72u l=5.72u
XCEB1 topb vbeb cap_cmim w=5.72u l=5.72u
* Cf1, eight units per half
XCFP1 sump y1p cap_cmim w=5.72u l=5.72u
XCFP2 sump y1p cap_cmim w=5.72u l=5.72u
XCFP3 sump y1p cap_cmim w=5.72u l=5.72u
XCFP4 sump y1p cap_cmim w=5.72u l=5.72u
XCFP5 sump y1p cap_cmim w=5.72u l=5.72u
XCFP6 sump y1p cap_cmim w=5.72u l=5.72u
XCFP7 sump y1p cap_cmim w=5.72u l=5.72u
XCFP8 sump y1p cap_cmim w=5.72u l=5.72u
XCFN1 sumn y1n cap_cmim w=5.72u l=5.72u
XCFN2 sumn y1n cap_cmim w=5.72u l=5.72u
XCFN3 sumn y1n cap_cmim w=5.72u l=5.72u
XCFN4 sumn y1n cap_cmim w=5.72u l=5.72u
XCFN5 sumn y1n cap_cmim w=5.72u l=5.72u
XCFN6 sumn y1n cap_cmim w=5.72u l=5.72u
XCFN7 sumn y1n cap_cmim w=5.72u l=5.72u
XCFN8 sumn y1n cap_cmim w=5.72u l=5.72u

* SWITCH CONTROL LOGIC
* Each switch gate comes from one gate that takes the phases on their inverted ports, so a phase edge
* reaches every switch through a single stage. bs and order change in the middle of phi1, where every
* phi2d term is masked, so their comparison is made ahead of the phase gates.

* order compare, bs_xor = bs ^ order, bs_xnor its complement
* minimum devices, each output drives two gate inputs and has 2.5 us to settle
XML1N1 bs_xnor bs lx1_n1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML1N2 lx1_n1 order_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML1N3 bs_xnor bs_b lx1_n2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML1N4 lx1_n2 order vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML1P1 lx1_p bs vdda vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XML1P2 lx1_p order_b vdda vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XML1P3 bs_xnor bs_b lx1_p vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XML1P4 bs_xnor order lx1_p vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XML2N1 bs_xor bs lx2_n1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2N2 lx2_n1 order vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2N3 bs_xor bs_b lx2_n2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2N4 lx2_n2 order_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2P1 lx2_p bs vdda vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XML2P2 lx2_p order vdda vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XML2P3 bs_xor bs_b lx2_p vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XML2P4 bs_xor order_b lx2_p vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bottom-plate gates, g = !((a + phi1d_b) (b + phi2d_b))
* g1 = order_b.phi1d + bs_xor.phi2d, g2 = order.phi1d + bs_xnor.phi2d
* g3 = order.phi1d + bs_xor.phi2d, g4 = order_b.phi1d + bs_xnor.phi2d
* unit series pairs, each gate drives two switch gates and 5 fF
XML3N1 g1 order lg1_n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML3N2 g1 phi1d_b lg1_n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML3N3 lg1_n bs_xnor vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML3N4 lg1_n phi2d_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML3P1 lg1_p1 order vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML3P2 g1 phi1d_b lg1_p1 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML3P3 lg1_p2 bs_xnor vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML3P4 g1 phi2d_b lg1_p2 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4N1 g2 order_b lg2_n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML4N2 g2 phi1d_b lg2_n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML4N3 lg2_n bs_xor vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML4N4 lg2_n phi2d_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML4P1 lg2_p1 order_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4P2 g2 phi1d_b lg2_p1 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4P3 lg2_p2 bs_xor vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4P4 g2 phi2d_b lg2_p2 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML5N1 g3 order_b lg3_n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML5N2 g3 phi1d_b lg3_n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML5N3 lg3_n bs_xnor vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML5N4 lg3_n phi2d_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML5P1 lg3_p1 order_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML5P2 g3 phi1d_b lg3_p1 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML5P3 lg3_p2 bs_xnor vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML5P4 g3 phi2d_b lg3_p2 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML6N1 g4 order lg4_n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML6N2 g4 phi1d_b lg4_n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML6N3 lg4_n bs_xor vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML6N4 lg4_n phi2d_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML6P1 lg4_p1 order vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML6P2 g4 phi1d_b lg4_p1 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML6P3 lg4_p2 bs_xor vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML6P4 g4 phi2d_b lg4_p2 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top plates to the summing nodes, t1 = phi2.order_b, t2 = phi2.order
* unit NOR, each drives two small top-plate switches
* t1 and t2 carry no wire load. Their edge rate sets the charge that the top-plate switches inject,
* and 5 fF on these nodes moved the packet ratio by 0.04% at fast_hot.
XML7N1 t1 phi2_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML7N2 t1 order vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML7P1 lt1 phi2_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML7P2 t1 order lt1 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML8N1 t2 phi2_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML8N2 t2 order_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML8P1 lt2 phi2_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML8P2 t2 order_b lt2 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* chopper break-before-make
* Each NOR waits for the other path's NMOS gate, and each PMOS gate follows one inverter later. The
* off-going PMOS switch, driven by an inverter, is off well before the on-going NMOS switch, driven by a
* NOR with series pull-up, reaches vcm plus a threshold, so the summing nodes are never shorted while
* order changes. Keep the NMOS gate of each path switching first: a path that turned its PMOS off first
* moved the VBE packet after an order change by 0.27% at slow_cold.
* unit gates, each pair drives four small and two wide switches
XML9N1 str order vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML9N2 str crs vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML9P1 lstr order vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML9P2 str crs lstr vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML10N str_b str vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML10P str_b str vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML11N1 crs order_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML11N2 crs str vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML11P1 lcrs order_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML11P2 crs str lcrs vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML12N crs_b crs vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML12P crs_b crs vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* logic wire loads
XCWL1 bs_xnor vss cparasitic c=5f
XCWL2 lx1_n1 vss cparasitic c=5f
XCWL3 lx1_n2 vss cparasitic c=5f
XCWL4 lx1_p vss cparasitic c=5f
XCWL5 bs_xor vss cparasitic c=5f
XCWL6 lx2_n1 vss cparasitic c=5f
XCWL7 lx2_n2 vss cparasitic c=5f
XCWL8 lx2_p vss cparasitic c=5f
XCWL9 g1 vss cparasitic c=5f
XCWL10 lg1_n vss cparasitic c=5f
XCWL11 lg1_p1 vss cparasitic c=5f
XCWL12 lg1_p2 vss cparasitic c=5f
XCWL13 g2 vss cparasitic c=5f
XCWL14 lg2_n vss cparasitic c=5f
XCWL15 lg2_p1 vss cparasitic c=5f
XCWL16 lg2_p2 vss cparasitic c=5f
XCWL17 g3 vss cparasitic c=5f
XCWL18 lg3_n vss cparasitic c=5f
XCWL19 lg3_p1 vss cparasitic c=5f
XCWL20 lg3_p2 vss cparasitic c=5f
XCWL21 g4 vss cparasitic c=5f
XCWL22 lg4_n vss cparasitic c=5f
XCWL23 lg4_p1 vss cparasitic c=5f
XCWL24 lg4_p2 vss cparasitic c=5f
XCWL25 str vss cparasitic c=5f
XCWL26 lstr vss cparasitic c=5f
XCWL27 str_b vss cparasitic c=5f
XCWL28 crs_b vss cparasitic c=5f
XCWL29 lcrs vss cparasitic c=5f
XCWL30 crs vss cparasitic c=5f

* DIODE NODE SELECTION
* v5 takes the 5 uA node
XSV1 v5 swap qa vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSV2 v5 swap_b qb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSV3 v1 swap_b qa vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSV4 v1 swap qb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOTTOM PLATE SWITCHES
* DVBE groups, sized for 600 fF
XSD1 dvbea g1 v5 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSD2 dvbea g2 v1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSD3 dvbeb g2 v5 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSD4 dvbeb g1 v1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* VBE units
XSE1 vbea g3 v5 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSE2 vbea g4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSE3 vbeb g4 v5 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSE4 vbeb g3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TOP PLATE SWITCHES
* small for low injection
XST1 topa phi1 vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XST2 topa t1 sump vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XST3 topa t2 sumn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XST4 topb phi1 vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XST5 topb t2 sump vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XST6 topb t1 sumn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CHOPPER
* OTA input side, at vcm
XSC1N sump str oinp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSC1P sump str_b oinp vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSC2N sumn str oinn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSC2P sumn str_b oinn vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSC3N sump crs oinn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSC3P sump crs_b oinn vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSC4N sumn crs oinp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSC4P sumn crs_b oinp vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* OTA output side, wide for the load
XSC5N ooutp str y1p vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSC5P ooutp str_b y1p vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSC6N ooutn str y1n vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSC6P ooutn str_b y1n vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSC7N ooutn crs y1p vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSC7P ooutn crs_b y1p vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSC8N ooutp crs y1n vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSC8P ooutp crs_b y1n vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* RESET
* short across Cf1
XSR1N sump rst y1p vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSR1P sump rst_b y1p vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSR2N sumn rst y1n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSR2P sumn rst_b y1n vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XCW1 v5 vss cparasitic c=10f
XCW2 v1 vss cparasitic c=10f
XCW3 dvbea vss cparasitic c=5f
XCW4 dvbeb vss cparasitic c=5f
XCW5 topa vss cparasitic c=5f
XCW6 topb vss cparasitic c=5f
XCW7 sump vss cparasitic c=3f
XCW8 sumn vss cparasitic c=3f
XCW9 y1p vss cparasitic c=5f
XCW10 y1n vss cparasitic c=5f

.ends rt_sc1
