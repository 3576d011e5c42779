* ruddytherm characterisation: kT/C noise of the integrator 1 sampling network in phi1
*
* rt_sc1 is held in phi1 with bs and order low on the real front end in state 0: half A has twelve
* bottom plates on v5 and its VBE unit on vss, every top plate on vcm. The output is the voltage
* across half A's thirteen units, top plate less the capacitance-weighted bottom plates. Its noise
* is integrated from 100 kHz, the cycle rate, to 10 GHz, far above the switch corners. Below the
* cycle rate the bias and vcm noise changes little from one sample to the next, so it is not the
* white per-cycle noise that the model adds.

* SUPPLY
* The AC value only names the supply as the input that .noise refers to.
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdda 10

* POWER-DOWN AND ELEMENT-MATCHING STATE 0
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

* STATIC PHI1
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

* BLOCKS
* The blocks come first, and in the same order in every characterisation deck (rt_bias, rt_frontend,
* rt_sc1, OTA 1, OTA 2, rt_comparator), so that a mismatch sample draws the same die in each.
xbias vdda 0 pd pd_b vbp vbpc ib_ota1 ib_ota2 ib_cmp vcm rt_bias
xfe vdda 0 vbp vbpc dir0 dir1 dir2 dir3 dir4 dir5 dir0_b dir1_b dir2_b dir3_b dir4_b dir5_b qa qb rt_frontend
xsc1 vdda 0 qa qb vcm oinp oinn ooutp ooutn y1p y1n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ bs bs_b swap swap_b order order_b rst rst_b rt_sc1

* LOADS
xcwqa qa 0 cparasitic c=12f
xcwqb qb 0 cparasitic c=12f
xcwvcm vcm 0 cparasitic c=30f
xlib_ota1 ib_ota1 ib_ota1 vdda vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlib_ota2 ib_ota2 ib_ota2 vdda vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlib_cmp ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The OTA side takes no part in phi1; 10 MOhm to vcm gives its nodes an operating point.
rhp oinp vcm 10meg
rhn oinn vcm 10meg
rhop ooutp vcm 10meg
rhon ooutn vcm 10meg

* OUTPUT
* the sampled charge of half A over its thirteen units
bsample sample 0 v = v(xsc1.topa) - (12 * v(xsc1.dvbea) + v(xsc1.vbea)) / 13

* KLU breaks .noise in ngspice 45. The low pivot threshold keeps Sparse from reordering at slow_cold,
* as in the OTA deck.
.option sparse pivtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sample) vsupply dec 10 100k 10g
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print onoise_total
rusage totiter
.endc

.end
