* rt_bias
.subckt rt_bias vdda vss pd pd_b vbp vbpc ib_ota1 ib_ota2 ib_cmp vcm rlength=140u

* BETA MULTIPLIER CORE
* long pmos mirror
XP1 vpg vpg vdda vdda sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2 vn vpg vdda vdda sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Wide units (W/L 16) keep the pair in weak inversion at 1 uA, so the current goes as 1/R
* (exponent near -1.05) and not as 1/R^2, as the temperature-error budget needs.
* unit nmos diode
XN1 vn vn vss vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
* eight units for ln 8
XN2A vpg vn nr vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XN2B vpg vn nr vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XN2C vpg vn nr vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XN2D vpg vn nr vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XN2E vpg vn nr vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XN2F vpg vn nr vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XN2G vpg vn nr vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XN2H vpg vn nr vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
* sets 1 uA at tt, and is a parameter so that the start-up bench can move it
XR1 nr vss vss rppd w=0.5u l={rlength} b=0

* START-UP
* The sense device charges x once the loop conducts, which turns the injector off for good. Power-down
* discharges x and opens the series switch, so a release always starts the loop again.
* one quarter of the core
XP3 x vpg vdda vdda sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds x low on power-up
XC1 x vss cap_cmim w=10u l=10u
* weak injector
XP4 vn x nsw vdda sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* series disable
XP5 nsw pd vdda vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SOURCE REFERENCE
* same as the front-end source
XP6 nref vbp vdda vdda sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same as the front-end cascode
XP7 vbp vbpc nref vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* unit sink
XN4 vbp vn vss vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u

* CASCODE GATE
* stacked narrow diode leaves the source in saturation
XP8A ncas vbpc vdda vdda sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP8B vbpc vbpc ncas vdda sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half sink
XN5 vbpc vn vss vss sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* COMMON-MODE VOLTAGE
* source and cascode at 1.5 units
XP9 nvcm vbp vdda vdda sg13_hv_pmos w=6u l=10u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP10 vcm vbpc nvcm vdda sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* follower in own well, vsg about 1.2 V
XP11 vss vss vcm vcm sg13_hv_pmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* kickback reservoir
XC2 vcm vss cap_cmim w=40u l=40u
XC3 vcm vss cap_cmim w=40u l=40u
XC4 vcm vss cap_cmim w=40u l=40u
XC5 vcm vss cap_cmim w=40u l=40u

* OTA AND COMPARATOR SINKS
* unit sinks
XN6 ib_ota1 vn vss vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XN7 ib_ota2 vn vss vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XN8 ib_cmp vn vss vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u

* GATE DECOUPLING
XC6 vdda vbp cap_cmim w=20u l=20u
XC7 vdda vbpc cap_cmim w=20u l=20u

* POWER-DOWN CLAMPS
* minimum switches
XP12 vpg pd_b vdda vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP13 vbp pd_b vdda vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP14 vbpc pd_b vdda vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN9 vn pd vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN10 x pd vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
XCW1 vn vss cparasitic c=20f
XCW2 vbp vss cparasitic c=10f
XCW3 vbpc vss cparasitic c=10f
.ends rt_bias
