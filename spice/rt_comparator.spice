.subckt rt_comparator vdda vddd vss inp inn strobe strobe_b ibias out

* BIAS MIRROR
* The latch is clocked from strobe_b alone, so strobe has no load here.
* reference diode, long for low overdrive
XMB0 ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* two units give a 2 uA tail
XMB1 tail ibias vdda vdda sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 tail ibias vdda vdda sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PREAMPLIFIER
* wide and long for matching in weak inversion
XMP1 xa inp tail vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 xb inn tail vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* diode loads, large area for matching
XMN1 xa xa vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 xb xb vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled at 0.6 of the diodes for a gain near 4
XMN3 xa xb vss vss sg13_hv_nmos w=1.2u l=8u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN4 xb xa vss vss sg13_hv_nmos w=1.2u l=8u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* DYNAMIC LATCH
* The lower preamplifier output steers more tail current, so la rises when inp > inn.
* clocked tail
XML0 tl strobe_b vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair, long for offset
XML1 p1 xa tl vdda sg13_hv_pmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML2 p2 xb tl vdda sg13_hv_pmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* regenerative pair
XML3 la lb p1 vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4 lb la p2 vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML5 la lb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML6 lb la vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset switches
XMR1 la strobe_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR2 lb strobe_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR3 p1 strobe_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR4 p2 strobe_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR LATCH
* q = nor(lb, q_b), q_b = nor(la, q), so both latch outputs low in reset hold the decision
* minimum NOR gates with series pull-up
XMS1 s1 lb vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 q q_b s1 vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 q lb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS4 q q_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS5 s2 la vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 q_b q s2 vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 q_b la vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The hold pull-down of q_b is eight times weaker than that of q, so a supply ramp from 0 V
* always leaves q low. Less skew than this lets mismatch pick the state on slow ramps at slow_cold.
XMS8 q_b q vss vss sg13_hv_nmos w=0.3u l=3.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DOWN-SHIFT TO VDDD
* pull-downs with vdda gates
XMD1 y_b q vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD2 y q_b vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* weak cross-coupled loads on vddd
XMD3 y_b y vddd vddd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD4 y y_b vddd vddd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter, logic drive
XMO1 out y_b vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2 out y_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
* Each latch node carries its estimated route to the next stage. With 2 fF or none, a 200-cycle
* transient of the comparator alone stopped as the latch's regeneration outran the solver's step.
XCW1 tl vss cparasitic c=5f
XCW2 p1 vss cparasitic c=5f
XCW3 p2 vss cparasitic c=5f
XCW4 la vss cparasitic c=5f
XCW5 lb vss cparasitic c=5f
XCW6 s1 vss cparasitic c=5f
XCW7 s2 vss cparasitic c=5f
XCW8 q vss cparasitic c=5f
XCW9 q_b vss cparasitic c=5f
XCW10 y vss cparasitic c=5f
XCW11 y_b vss cparasitic c=5f
.ends rt_comparator
