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
* minimum-length hv gates, PMOS twice the NMOS width for even edges; each drives only a few switch gates
* stay and move terms, p = phi1d + phi2d.bs, q = phi2d.bs_b
XML1N1 s_b phi2d l1_m vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML1N2 l1_m bs vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML1P1 s_b phi2d vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML1P2 s_b bs vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2N1 q_b phi2d l2_m vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML2N2 l2_m bs_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML2P1 q_b phi2d vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2P2 q_b bs_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML3N1 p phi1d_b l3_m vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML3N2 l3_m s_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML3P1 p phi1d_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML3P2 p s_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4N1 r phi1d_b l4_m vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML4N2 l4_m q_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML4P1 r phi1d_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4P2 r q_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML5N s s_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML5P s s_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML6N q q_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML6P q q_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half roles by order
XML7N1 g1_b order_b l7_m1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML7N2 l7_m1 p vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML7N3 g1_b order l7_m2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML7N4 l7_m2 q vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML7P1 l7_m3 order_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML7P2 l7_m3 p vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML7P3 g1_b order l7_m3 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML7P4 g1_b q l7_m3 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML8N g1 g1_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML8P g1 g1_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML9N1 g2_b order l9_m1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML9N2 l9_m1 p vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML9N3 g2_b order_b l9_m2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML9N4 l9_m2 q vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML9P1 l9_m3 order vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML9P2 l9_m3 p vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML9P3 g2_b order_b l9_m3 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML9P4 g2_b q l9_m3 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML10N g2 g2_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML10P g2 g2_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML11N1 g3_b order_b l11_m1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML11N2 l11_m1 s vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML11N3 g3_b order l11_m2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML11N4 l11_m2 r vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML11P1 l11_m3 order_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML11P2 l11_m3 s vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML11P3 g3_b order l11_m3 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML11P4 g3_b r l11_m3 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML12N g3 g3_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML12P g3 g3_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML13N1 g4_b order_b l13_m1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML13N2 l13_m1 r vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML13N3 g4_b order l13_m2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML13N4 l13_m2 s vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML13P1 l13_m3 order_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML13P2 l13_m3 r vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML13P3 g4_b order l13_m3 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML13P4 g4_b s l13_m3 vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML14N g4 g4_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML14P g4 g4_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* top plates to the summing nodes
XML15N1 t1 phi2_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML15N2 t1 order vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML15P1 l15_m phi2_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML15P2 t1 order l15_m vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML16N1 t2 phi2_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML16N2 t2 order_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML16P1 l16_m phi2_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML16P2 t2 order_b l16_m vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The chopper pair is break-before-make: each NOR waits for the other path's
* delayed copy, so the summing nodes are never shorted while order changes.
XML17N1 str order vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML17N2 str crs_late vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML17P1 l17_m order vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML17P2 str crs_late l17_m vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML18N str_b str vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML18P str_b str vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML19N str_late str_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML19P str_late str_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML20N1 crs order_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML20N2 crs str_late vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML20P1 l20_m order_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML20P2 crs str_late l20_m vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML21N crs_b crs vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML21P crs_b crs vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML22N crs_late crs_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML22P crs_late crs_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
