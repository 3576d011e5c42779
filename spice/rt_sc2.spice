.subckt rt_sc2 vdda vss y1p y1n vcm oinp oinn y2p y2n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b bs bs_b rst rst_b

* CAPACITORS
* 50 fF units (5.72 um square), as in integrator 1
* Cs2, four units per half
XCSP1 topp smpp cap_cmim w=5.72u l=5.72u
XCSP2 topp smpp cap_cmim w=5.72u l=5.72u
XCSP3 topp smpp cap_cmim w=5.72u l=5.72u
XCSP4 topp smpp cap_cmim w=5.72u l=5.72u
XCSN1 topn smpn cap_cmim w=5.72u l=5.72u
XCSN2 topn smpn cap_cmim w=5.72u l=5.72u
XCSN3 topn smpn cap_cmim w=5.72u l=5.72u
XCSN4 topn smpn cap_cmim w=5.72u l=5.72u
* Cb, half a unit each
XCBXP topp cbxp cap_cmim w=4.03u l=4.03u
XCBYP topp cbyp cap_cmim w=4.03u l=4.03u
XCBXN topn cbxn cap_cmim w=4.03u l=4.03u
XCBYN topn cbyn cap_cmim w=4.03u l=4.03u
* Cf2, eight units per half
XCFP1 oinp y2p cap_cmim w=5.72u l=5.72u
XCFP2 oinp y2p cap_cmim w=5.72u l=5.72u
XCFP3 oinp y2p cap_cmim w=5.72u l=5.72u
XCFP4 oinp y2p cap_cmim w=5.72u l=5.72u
XCFP5 oinp y2p cap_cmim w=5.72u l=5.72u
XCFP6 oinp y2p cap_cmim w=5.72u l=5.72u
XCFP7 oinp y2p cap_cmim w=5.72u l=5.72u
XCFP8 oinp y2p cap_cmim w=5.72u l=5.72u
XCFN1 oinn y2n cap_cmim w=5.72u l=5.72u
XCFN2 oinn y2n cap_cmim w=5.72u l=5.72u
XCFN3 oinn y2n cap_cmim w=5.72u l=5.72u
XCFN4 oinn y2n cap_cmim w=5.72u l=5.72u
XCFN5 oinn y2n cap_cmim w=5.72u l=5.72u
XCFN6 oinn y2n cap_cmim w=5.72u l=5.72u
XCFN7 oinn y2n cap_cmim w=5.72u l=5.72u
XCFN8 oinn y2n cap_cmim w=5.72u l=5.72u

* SWITCH CONTROL LOGIC
* One gate from the phase pair to each feedback switch, the phase on its inverted port
* p = phi1d + phi2d.bs, r = phi1d + phi2d.bs_b, s = phi2d.bs, q = phi2d.bs_b
* unit gates, PMOS twice the NMOS width, each drives two small switch gates and 5 fF
XML1N1 p phi1d_b lp_n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML1N2 lp_n phi2d_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML1N3 lp_n bs_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML1P1 p phi1d_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML1P2 lp_p bs_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML1P3 p phi2d_b lp_p vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2N1 r phi1d_b lr_n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML2N2 lr_n phi2d_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML2N3 lr_n bs vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML2P1 r phi1d_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2P2 lr_p bs vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2P3 r phi2d_b lr_p vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML3N1 s phi2d_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML3N2 s bs_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML3P1 ls_p bs_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML3P2 s phi2d_b ls_p vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4N1 q phi2d_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML4N2 q bs vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML4P1 lq_p bs vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4P2 q phi2d_b lq_p vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* logic wire loads
XCWL1 p vss cparasitic c=5f
XCWL2 lp_n vss cparasitic c=5f
XCWL3 lp_p vss cparasitic c=5f
XCWL4 r vss cparasitic c=5f
XCWL5 lr_n vss cparasitic c=5f
XCWL6 lr_p vss cparasitic c=5f
XCWL7 s vss cparasitic c=5f
XCWL8 ls_p vss cparasitic c=5f
XCWL9 q vss cparasitic c=5f
XCWL10 lq_p vss cparasitic c=5f

* SAMPLING SWITCHES
* bottom plates, y1 swings near vcm
XSB1N smpp phi1d y1p vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB1P smpp phi1d_b y1p vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB2 smpp phi2d vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB3N smpn phi1d y1n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB3P smpn phi1d_b y1n vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB4 smpn phi2d vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* top plates, small for low injection
XST1 topp phi1 vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XST2 topp phi2 oinp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XST3 topn phi1 vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XST4 topn phi2 oinn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BITSTREAM FEEDBACK
* half P, X rises with bs = 1, Y falls with bs = 0
XSX1 cbxp r vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSX2 cbxp s vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSY1 cbyp p vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSY2 cbyp q vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half N, X rises with bs = 0, Y falls with bs = 1
XSX3 cbxn p vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSX4 cbxn q vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSY3 cbyn r vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSY4 cbyn s vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET
* short across Cf2
XSR1N oinp rst y2p vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSR1P oinp rst_b y2p vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSR2N oinn rst y2n vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSR2P oinn rst_b y2n vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XCW1 topp vss cparasitic c=5f
XCW2 topn vss cparasitic c=5f
XCW3 smpp vss cparasitic c=3f
XCW4 smpn vss cparasitic c=3f
XCW5 oinp vss cparasitic c=3f
XCW6 oinn vss cparasitic c=3f
XCW7 y2p vss cparasitic c=5f
XCW8 y2n vss cparasitic c=5f

.ends rt_sc2
