* ruddytherm characterisation: rt_sc1 charge packets from the real front end into integrator 1

* SUPPLY
* The summing and CMFB nodes have no DC path, so the run starts from a 3 us supply ramp (tran uic).
* The ramp is written point by point every 150 ns, because every point is a breakpoint that holds the
* time step through the bias start-up. With a plain two-point ramp one mismatch sample stopped at
* 1.07 us in a front-end npn13G2 ('timestep too small'), and a start from an operating point failed
* in another. A 1 us ramp in 50 ns points then stopped three of 150 mismatch runs just after the ramp,
* as the bias came up (tt sample 28, hbt wcs with res bcs samples 23 and 25); the 3 us ramp passed
* those and the three earlier ones, and the bias is up well inside the reset cycle.
vsupply supply 0 pwl(
+ 0.00u 0 0.15u {vdd*0.05} 0.30u {vdd*0.10} 0.45u {vdd*0.15} 0.60u {vdd*0.20} 0.75u {vdd*0.25} 0.90u {vdd*0.30}
+ 1.05u {vdd*0.35} 1.20u {vdd*0.40} 1.35u {vdd*0.45} 1.50u {vdd*0.50} 1.65u {vdd*0.55} 1.80u {vdd*0.60} 1.95u {vdd*0.65}
+ 2.10u {vdd*0.70} 2.25u {vdd*0.75} 2.40u {vdd*0.80} 2.55u {vdd*0.85} 2.70u {vdd*0.90} 2.85u {vdd*0.95} 3.00u {vdd})
rsupply supply vdda 10

* POWER-DOWN
rpd 0 pd 1k
rpdb vdda pd_b 1k

* ELEMENT-MATCHING STATE 0
* source 0 on qa, so qb carries five units and swap stays low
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
rswap 0 swap 1k
rswapb vdda swap_b 1k

* CLOCK PHASES
* Period 10 us: phi1 and phi1d in the first half, phi2 and phi2d in the second, 25 ns of
* non-overlap and 1 ns edges behind 500 ohm, as in the rt_sc1 packet bench.
vp1 np1 0 pulse(0 {vdd} 40n 1n 1n 4.961u 10u)
vp1b np1b 0 pulse({vdd} 0 40n 1n 1n 4.961u 10u)
vp1d np1d 0 pulse(0 {vdd} 50n 1n 1n 4.961u 10u)
vp1db np1db 0 pulse({vdd} 0 50n 1n 1n 4.961u 10u)
vp2 np2 0 pulse(0 {vdd} 5.04u 1n 1n 4.961u 10u)
vp2b np2b 0 pulse({vdd} 0 5.04u 1n 1n 4.961u 10u)
vp2d np2d 0 pulse(0 {vdd} 5.05u 1n 1n 4.961u 10u)
vp2db np2db 0 pulse({vdd} 0 5.05u 1n 1n 4.961u 10u)
rp1 np1 phi1 500
rp1b np1b phi1_b 500
rp1d np1d phi1d 500
rp1db np1db phi1d_b 500
rp2 np2 phi2 500
rp2b np2b phi2_b 500
rp2d np2d phi2d 500
rp2db np2db phi2d_b 500

* RESET, BITSTREAM AND ORDER
* Cycle 0 holds the integrator in reset while the bias starts. Cycles 1 to 4 are DVBE in order 0, VBE
* in order 1, VBE in order 0 and DVBE in order 1. The order turns over every cycle, as the sequencer
* turns it, because each turn moves y1 by the OTA offset before integrator 2 samples it. bs and
* order move 2.5 us into a cycle.
vrst nrst 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
vrstb nrstb 0 pwl(0 0 10u 0 10.005u {vdd})
vbs nbs 0 pwl(0 0 22.5u 0 22.501u {vdd} 42.5u {vdd} 42.501u 0)
vbsb nbsb 0 pwl(0 {vdd} 22.5u {vdd} 22.501u 0 42.5u 0 42.501u {vdd})
vord nord 0 pwl(0 0 22.5u 0 22.501u {vdd} 32.5u {vdd} 32.501u 0 42.5u 0 42.501u {vdd} 52.5u {vdd} 52.501u 0)
vordb nordb 0 pwl(0 {vdd} 22.5u {vdd} 22.501u 0 32.5u 0 32.501u {vdd} 42.5u {vdd} 42.501u 0 52.5u 0 52.501u {vdd})
rrst nrst rst 1k
rrstb nrstb rst_b 1k
rbs nbs bs 1k
rbsb nbsb bs_b 1k
rord nord order 1k
rordb nordb order_b 1k

* BIAS AND FRONT END
* The blocks come first, and in the same order in every characterisation deck (rt_bias, rt_frontend,
* rt_sc1, OTA 1, OTA 2, rt_comparator), so that a mismatch sample draws the same die in each.
xbias vdda 0 pd pd_b vbp vbpc ib_ota1 ib_ota2 ib_cmp vcm rt_bias
xfe vdda 0 vbp vbpc dir0 dir1 dir2 dir3 dir4 dir5 dir0_b dir1_b dir2_b dir3_b dir4_b dir5_b qa qb rt_frontend
xcwqa qa 0 cparasitic c=12f
xcwqb qb 0 cparasitic c=12f
xcwvcm vcm 0 cparasitic c=30f

* INTEGRATOR 1
xsc1 vdda 0 qa qb vcm oinp1 oinn1 ooutp1 ooutn1 y1p y1n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ bs bs_b swap swap_b order order_b rst rst_b rt_sc1
xota1 vdda 0 oinp1 oinn1 ooutp1 ooutn1 ib_ota1 vcm phi1 phi1_b phi2 phi2_b cmfb1 cmfb1 rt_ota

* BENCH LOADS
* OTA 2 and the comparator are represented by the mirror inputs on their sinks
xlib_ota2 ib_ota2 ib_ota2 vdda vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlib_cmp ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INTEGRATOR 2 INPUT
* Four sampling units a side with their top plates on vcm, and the wires of rt_modulator. Integrator 2
* takes them off y1 in phi2, so the load here is heavier than the real one there; that slows the
* settling of phi2 and leaves the charge on Cf1 unchanged.
xcs2p1 y1p vcm cap_cmim w=5.72u l=5.72u
xcs2p2 y1p vcm cap_cmim w=5.72u l=5.72u
xcs2p3 y1p vcm cap_cmim w=5.72u l=5.72u
xcs2p4 y1p vcm cap_cmim w=5.72u l=5.72u
xcs2n1 y1n vcm cap_cmim w=5.72u l=5.72u
xcs2n2 y1n vcm cap_cmim w=5.72u l=5.72u
xcs2n3 y1n vcm cap_cmim w=5.72u l=5.72u
xcs2n4 y1n vcm cap_cmim w=5.72u l=5.72u
xcwy1p y1p 0 cparasitic c=11f
xcwy1n y1n 0 cparasitic c=11f

* UNIT CAPACITOR
* one cap_cmim unit on a 1 V/us ramp
xcu cu 0 cap_cmim w=5.72u l=5.72u
vcu cu 0 pwl(0 0 1u 0 2u 1)

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y1p) v(y1n) v(xsc1.v5) v(xsc1.v1) v(phi1) v(phi2) i(vcu)
* A 200 ns step cap passed six mismatch samples and the three corners, and moved the gains by less
* than 5e-5 from a 50 ns cap, for 11% fewer iterations.
tran 50n 55.05u 0 200n uic
wrdata packets.txt v(y1p) v(y1n) v(xsc1.v5) v(xsc1.v1) v(phi1) v(phi2) i(vcu)
rusage totiter
.endc

.end
