* ruddytherm characterisation: VBE and DVBE of each element-matching state over temperature

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdda 10
* front-end supply current, six sources and static steering latches
vmfe vdda vdda_fe 0

* POWER-DOWN
rpd 0 pd 1k
rpdb vdda pd_b 1k

* ELEMENT-MATCHING STATE
* The state k is the voltage of vstate, swept by dc, so that a change of state continues from the
* last solution instead of a fresh operating point. Source i goes to qa in state i, and in every
* state from 6 on except i + 6. dir and dir_b come from 1 kOhm at the rails.
vstate state 0 0
bdir0 gdir0 0 v = {vdd} * ((abs(v(state) - 0) < 0.5) + (v(state) > 5.5) * (abs(v(state) - 6) > 0.5))
bdir1 gdir1 0 v = {vdd} * ((abs(v(state) - 1) < 0.5) + (v(state) > 5.5) * (abs(v(state) - 7) > 0.5))
bdir2 gdir2 0 v = {vdd} * ((abs(v(state) - 2) < 0.5) + (v(state) > 5.5) * (abs(v(state) - 8) > 0.5))
bdir3 gdir3 0 v = {vdd} * ((abs(v(state) - 3) < 0.5) + (v(state) > 5.5) * (abs(v(state) - 9) > 0.5))
bdir4 gdir4 0 v = {vdd} * ((abs(v(state) - 4) < 0.5) + (v(state) > 5.5) * (abs(v(state) - 10) > 0.5))
bdir5 gdir5 0 v = {vdd} * ((abs(v(state) - 5) < 0.5) + (v(state) > 5.5) * (abs(v(state) - 11) > 0.5))
bdirb0 gdirb0 0 v = {vdd} - v(gdir0)
bdirb1 gdirb1 0 v = {vdd} - v(gdir1)
bdirb2 gdirb2 0 v = {vdd} - v(gdir2)
bdirb3 gdirb3 0 v = {vdd} - v(gdir3)
bdirb4 gdirb4 0 v = {vdd} - v(gdir4)
bdirb5 gdirb5 0 v = {vdd} - v(gdir5)
rdir0 gdir0 dir0 1k
rdir1 gdir1 dir1 1k
rdir2 gdir2 dir2 1k
rdir3 gdir3 dir3 1k
rdir4 gdir4 dir4 1k
rdir5 gdir5 dir5 1k
rdirb0 gdirb0 dir0_b 1k
rdirb1 gdirb1 dir1_b 1k
rdirb2 gdirb2 dir2_b 1k
rdirb3 gdirb3 dir3_b 1k
rdirb4 gdirb4 dir4_b 1k
rdirb5 gdirb5 dir5_b 1k

* DEVICES UNDER TEST
* The blocks come first, and in the same order in every characterisation deck (rt_bias, rt_frontend,
* rt_sc1, OTA 1, OTA 2, rt_comparator), so that a mismatch sample draws the same die in each.
xbias vdda 0 pd pd_b vbp vbpc ib_ota1 ib_ota2 ib_cmp vcm rt_bias
xfe vdda_fe 0 vbp vbpc dir0 dir1 dir2 dir3 dir4 dir5 dir0_b dir1_b dir2_b dir3_b dir4_b dir5_b qa qb rt_frontend

* LOADS
* In DC the diode nodes see only the wire capacitance and the off sampling network, so no
* rt_sc1 is placed. The sinks end in the mirror inputs of the OTAs and the comparator.
xcwqa qa 0 cparasitic c=12f
xcwqb qb 0 cparasitic c=12f
xcwvcm vcm 0 cparasitic c=30f
vmota1 vdda sink1 0
xlib_ota1 ib_ota1 ib_ota1 sink1 vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlib_ota2 ib_ota2 ib_ota2 vdda vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlib_cmp ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.option klu noopiter itl2=20 gminfactor=4
* KLU, gmin stepping from the start of each operating point, and 20 Newton iterations a sweep point
* passed 149 of 150 saved mismatch runs and every corner without mismatch, with every point on its
* curve. One fast_hot mismatch sample found no point after a change of state at 105 C. Where these
* options find no point, the characterisation runs the deck again with Sparse, 500 iterations for a
* first point, 200 a sweep point and gminfactor 10 (ruddytherm/characterise.py, RETRY), which
* passed that sample. Neither setting alone passed every run: Sparse with those iterations (and
* direct Newton first) failed slow_cold without mismatch, and KLU with 200 a point failed in ten.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(state) v(qa) v(qb) v(vcm) i(vmfe) i(vmota1)

* Each state is swept down from 105 C in 1 C steps, which holds both the 5 C grid and 27 C. Every
* change of state needs a fresh operating point. It converged at 105 C at every corner and sample
* tried, while at fast_hot it failed at 27 C and 60 C, and a sweep upwards stopped at -38 C at tt.
dc temp 105 -40 -1 vstate 0 11 1
wrdata frontend.txt v(state) v(qa) v(qb) v(vcm) i(vmfe) i(vmota1)
rusage totiter
.endc

.end
