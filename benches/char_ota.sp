* ruddytherm characterisation: DC gain and offset of both integrator OTAs, offset of the comparator
*
* OTA 1 works in integrator 1 on the front end, and OTA 2 carries the capacitance of integrator 2,
* each on its own sink from rt_bias, with the phases held in phi1 and the comparator strobe low.
* The comparator is measured here because its mismatch draw follows that of every other block, so a
* deck of its own would repeat this operating point. An inductor from each OTA output
* back to the input of the same name closes the loop at DC, which sets the operating point at the
* offset, and leaves it open at 1 Hz, where a 1 uF capacitor injects the test signal at the inputs.
* The inductors are 100 GH rather than the 1 GH of the loop bench: the outputs are about 1 GOhm,
* and at 1 Hz a 1 GH inductor would read the gain 1.5% low, while 100 GH and the output pole near
* 200 Hz leave less than 0.01%.

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdda 10
vlogic logic 0 {vddd}
rlogic logic vddd 10

* STATIC CONTROLS
* from 1 kOhm at the rails: power-down low, element-matching state 0, phi1, bs, swap, order, reset
* and strobe low
rpd 0 pd 1k
rpdb vdda pd_b 1k
rdir0 vdda dir0 1k
rdir1 0 dir1 1k
rdir2 0 dir2 1k
rdir3 0 dir3 1k
rdir4 0 dir4 1k
rdir5 0 dir5 1k
rdirb0 0 dir0_b 1k
rdirb1 vdda dir1_b 1k
rdirb2 vdda dir2_b 1k
rdirb3 vdda dir3_b 1k
rdirb4 vdda dir4_b 1k
rdirb5 vdda dir5_b 1k
rphi1 vdda phi1 1k
rphi1b 0 phi1_b 1k
rphi1d vdda phi1d 1k
rphi1db 0 phi1d_b 1k
rphi2 0 phi2 1k
rphi2b vdda phi2_b 1k
rphi2d 0 phi2d 1k
rphi2db vdda phi2d_b 1k
rbs 0 bs 1k
rbsb vdda bs_b 1k
rswap 0 swap 1k
rswapb vdda swap_b 1k
rorder 0 order 1k
rorderb vdda order_b 1k
rrst 0 rst 1k
rrstb vdda rst_b 1k
rstb 0 strobe 1k
rstbb vdda strobe_b 1k

* BLOCKS
* The blocks come first, and in the same order in every characterisation deck (rt_bias, rt_frontend,
* rt_sc1, OTA 1, OTA 2, rt_comparator), so that a mismatch sample draws the same die in each.
xbias vdda 0 pd pd_b vbp vbpc ib_ota1 ib_ota2 ib_cmp vcm rt_bias
xfe vdda 0 vbp vbpc dir0 dir1 dir2 dir3 dir4 dir5 dir0_b dir1_b dir2_b dir3_b dir4_b dir5_b qa qb rt_frontend
xsc1 vdda 0 qa qb vcm in1p in1n out1p out1n y1p y1n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ bs bs_b swap swap_b order order_b rst rst_b rt_sc1
xota1 vdda 0 in1p in1n out1p out1n ib_ota1 vcm phi1 phi1_b phi2 phi2_b cmfb1 cmfb1 rt_ota
xota2 vdda 0 in2p in2n out2p out2n ib_ota2 vcm phi1 phi1_b phi2 phi2_b cmfb2 cmfb2 rt_ota
xcmp vdda vddd 0 inp inn strobe strobe_b ib_cmp out rt_comparator

* LOADS
xcwqa qa 0 cparasitic c=12f
xcwqb qb 0 cparasitic c=12f
xcwvcm vcm 0 cparasitic c=30f
* integrator 1 output: integrator 2's sampling units and the wires
xcl1p y1p 0 cparasitic c=211f
xcl1n y1n 0 cparasitic c=211f
* integrator 2 output: Cf2, the comparator input and the wires
xcl2p out2p 0 cparasitic c=441f
xcl2n out2n 0 cparasitic c=441f

* TEST LOOPS
l1p out1p in1p 100g
l1n out1n in1n 100g
c1p in1p s1p 1u
c1n in1n s1n 1u
vs1p s1p 0 dc 0 ac 0.5
vs1n s1n 0 dc 0 ac 0.5 180
l2p out2p in2p 100g
l2n out2n in2n 100g
c2p in2p s2p 1u
c2n in2n s2n 1u
vs2p s2p 0 dc 0 ac 0.5
vs2n s2n 0 dc 0 ac 0.5 180

* COMMON-MODE OPERATING POINT
* The switched-capacitor CMFB has no DC path with the phases held, so each CMFB node gets the sink
* reference plus the output common-mode error through 1 GH, where the switched loop holds it.
bh1 h1 0 v = v(xota1.vbnr) + (v(out1p) + v(out1n)) / 2 - v(vcm)
lh1 h1 cmfb1 1g
bh2 h2 0 v = v(xota2.vbnr) + (v(out2p) + v(out2n)) / 2 - v(vcm)
lh2 h2 cmfb2 1g

* COMPARATOR INPUT
* The differential input is swept about vcm, through the output resistance of an integrator, and the
* offset is read where the preamplifier outputs balance. The latch's own offset is divided by the
* preamplifier's gain of about 6 before it reaches the input, and it is not in this figure.
vdiff diff 0 0
binp sp 0 v = v(vcm) + v(diff) / 2
binn sn 0 v = v(vcm) - v(diff) / 2
rsp sp inp 5k
rsn sn inn 5k
xcwout out 0 cparasitic c=5f
* The SR latch holds its last decision with the strobe low and has no operating point of its own;
* an inductor holds q at 0 V, its power-up level, as in the loop bench.
lhold xcmp.q 0 1g

* KLU found no operating point here where Sparse converged from a plain start. At slow_cold the
* off devices put pivots below Sparse's default threshold of 1e-13, and the reordering that followed
* made each factorisation fifty times slower (48 s for the deck); 1e-16 gives the same solution.
.option sparse pivtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(diff) v(xcmp.xa) v(xcmp.xb) v(in1p) v(in1n) v(out1p) v(out1n) v(in2p) v(in2n) v(out2p) v(out2n) v(vcm)

* OPERATING POINT AND COMPARATOR SWEEP
* The OTA figures are read at the first point: the comparator input does not reach the OTAs.
dc vdiff -30m 30m 1m
wrdata comparator.txt v(xcmp.xa) v(xcmp.xb)
let ota1_in_v = v(in1p)[0] - v(in1n)[0]
let ota2_in_v = v(in2p)[0] - v(in2n)[0]
let ota1_cm_v = (v(out1p)[0] + v(out1n)[0]) / 2
let ota2_cm_v = (v(out2p)[0] + v(out2n)[0]) / 2
let vcm_v = v(vcm)[0]
print ota1_in_v ota2_in_v ota1_cm_v ota2_cm_v vcm_v

* OTA GAIN
ac lin 1 1 1
let g1 = (v(out1p) - v(out1n)) / (v(in1p) - v(in1n))
let g2 = (v(out2p) - v(out2n)) / (v(in2p) - v(in2n))
let ota1_gain = abs(g1)
let ota2_gain = abs(g2)
let ota1_phase_deg = cph(g1) * 180 / pi
let ota2_phase_deg = cph(g2) * 180 / pi
print ota1_gain ota2_gain ota1_phase_deg ota2_phase_deg
rusage totiter
.endc

.end
