* front-end mismatch: rt_bias and rt_frontend loaded by rt_sc1 over one rotation

.include spice/rt_bias.spice
.include spice/rt_frontend.spice
.include spice/rt_sc1.spice

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdda 10

* POWER-DOWN AND RESET
rpd 0 pd 10k
rpdb vdda pd_b 10k
rrst 0 rst 10k
rrstb vdda rst_b 10k

* CLOCK PHASES
* phi2 falls at the cycle start, phi1 opens 35 ns later and each delayed phase trails by 15 ns
* The edges take 1 ns behind 500 ohm, as from the clock generator's output drivers. Ramps of
* several nanoseconds hold latches and switches half on over many solver steps, and a run then
* stops with 'Timestep too small' in an npn13G2.
vgphi1 gphi1 0 pulse({vdd} 0 5.000000u 1n 1n 5.034000u 10u)
vgphi1_b gphi1_b 0 pulse(0 {vdd} 5.000000u 1n 1n 5.034000u 10u)
rphi1 gphi1 phi1 500
rphi1_b gphi1_b phi1_b 500
vgphi1d gphi1d 0 pulse({vdd} 0 5.015000u 1n 1n 5.034000u 10u)
vgphi1d_b gphi1d_b 0 pulse(0 {vdd} 5.015000u 1n 1n 5.034000u 10u)
rphi1d gphi1d phi1d 500
rphi1d_b gphi1d_b phi1d_b 500
vgphi2 gphi2 0 pulse(0 {vdd} 5.035000u 1n 1n 4.964000u 10u)
vgphi2_b gphi2_b 0 pulse({vdd} 0 5.035000u 1n 1n 4.964000u 10u)
rphi2 gphi2 phi2 500
rphi2_b gphi2_b phi2_b 500
vgphi2d gphi2d 0 pulse(0 {vdd} 5.050000u 1n 1n 4.964000u 10u)
vgphi2d_b gphi2d_b 0 pulse({vdd} 0 5.050000u 1n 1n 4.964000u 10u)
rphi2d gphi2d phi2d 500
rphi2d_b gphi2d_b phi2d_b 500

* ELEMENT-MATCHING STATE, ORDER AND BITSTREAM
* state k = cycle mod 12 after one settling cycle, registered on the clock edge 3.75 us into phi1
* Each select reaches the switches through its own level shifter, whose falling output follows
* the clock edge by 0.9 ns and whose rising output by 2.5 ns at tt. The paths grow 0.1 ns longer
* in turn from dir0 to bs, so no two lines switch at one instant.
vgdir0 gdir0 0 pwl(0.000000u {vdd} 23.750900u {vdd} 23.751600u 0 83.752500u 0 83.753500u {vdd})
rdir0 gdir0 dir0 1k
vgdir0_b gdir0_b 0 pwl(0.000000u 0 23.752500u 0 23.753500u {vdd} 83.750900u {vdd} 83.751600u 0)
rdir0_b gdir0_b dir0_b 1k
vgdir1 gdir1 0 pwl(0.000000u {vdd} 13.751000u {vdd} 13.751700u 0 23.752600u 0 23.753600u {vdd} 33.751000u {vdd} 33.751700u 0 73.752600u 0 73.753600u {vdd} 83.751000u {vdd} 83.751700u 0 93.752600u 0 93.753600u {vdd})
rdir1 gdir1 dir1 1k
vgdir1_b gdir1_b 0 pwl(0.000000u 0 13.752600u 0 13.753600u {vdd} 23.751000u {vdd} 23.751700u 0 33.752600u 0 33.753600u {vdd} 73.751000u {vdd} 73.751700u 0 83.752600u 0 83.753600u {vdd} 93.751000u {vdd} 93.751700u 0)
rdir1_b gdir1_b dir1_b 1k
vgdir2 gdir2 0 pwl(0.000000u {vdd} 13.751100u {vdd} 13.751800u 0 33.752700u 0 33.753700u {vdd} 43.751100u {vdd} 43.751800u 0 73.752700u 0 73.753700u {vdd} 93.751100u {vdd} 93.751800u 0 103.752700u 0 103.753700u {vdd})
rdir2 gdir2 dir2 1k
vgdir2_b gdir2_b 0 pwl(0.000000u 0 13.752700u 0 13.753700u {vdd} 33.751100u {vdd} 33.751800u 0 43.752700u 0 43.753700u {vdd} 73.751100u {vdd} 73.751800u 0 93.752700u 0 93.753700u {vdd} 103.751100u {vdd} 103.751800u 0)
rdir2_b gdir2_b dir2_b 1k
vgdir3 gdir3 0 pwl(0.000000u {vdd} 13.751200u {vdd} 13.751900u 0 43.752800u 0 43.753800u {vdd} 53.751200u {vdd} 53.751900u 0 73.752800u 0 73.753800u {vdd} 103.751200u {vdd} 103.751900u 0 113.752800u 0 113.753800u {vdd})
rdir3 gdir3 dir3 1k
vgdir3_b gdir3_b 0 pwl(0.000000u 0 13.752800u 0 13.753800u {vdd} 43.751200u {vdd} 43.751900u 0 53.752800u 0 53.753800u {vdd} 73.751200u {vdd} 73.751900u 0 103.752800u 0 103.753800u {vdd} 113.751200u {vdd} 113.751900u 0)
rdir3_b gdir3_b dir3_b 1k
vgdir4 gdir4 0 pwl(0.000000u {vdd} 13.751300u {vdd} 13.752000u 0 53.752900u 0 53.753900u {vdd} 63.751300u {vdd} 63.752000u 0 73.752900u 0 73.753900u {vdd} 113.751300u {vdd} 113.752000u 0 123.752900u 0 123.753900u {vdd})
rdir4 gdir4 dir4 1k
vgdir4_b gdir4_b 0 pwl(0.000000u 0 13.752900u 0 13.753900u {vdd} 53.751300u {vdd} 53.752000u 0 63.752900u 0 63.753900u {vdd} 73.751300u {vdd} 73.752000u 0 113.752900u 0 113.753900u {vdd} 123.751300u {vdd} 123.752000u 0)
rdir4_b gdir4_b dir4_b 1k
vgdir5 gdir5 0 pwl(0.000000u 0 63.753000u 0 63.754000u {vdd} 123.751400u {vdd} 123.752100u 0)
rdir5 gdir5 dir5 1k
vgdir5_b gdir5_b 0 pwl(0.000000u {vdd} 63.751400u {vdd} 63.752100u 0 123.753000u 0 123.754000u {vdd})
rdir5_b gdir5_b dir5_b 1k
vgswap gswap 0 pwl(0.000000u {vdd} 13.751500u {vdd} 13.752200u 0 73.753100u 0 73.754100u {vdd})
rswap gswap swap 1k
vgswap_b gswap_b 0 pwl(0.000000u 0 13.753100u 0 13.754100u {vdd} 73.751500u {vdd} 73.752200u 0)
rswap_b gswap_b swap_b 1k
vgorder gorder 0 pwl(0.000000u {vdd} 13.751600u {vdd} 13.752300u 0 23.753200u 0 23.754200u {vdd} 33.751600u {vdd} 33.752300u 0 43.753200u 0 43.754200u {vdd} 53.751600u {vdd} 53.752300u 0 63.753200u 0 63.754200u {vdd} 73.751600u {vdd} 73.752300u 0 83.753200u 0 83.754200u {vdd} 93.751600u {vdd} 93.752300u 0 103.753200u 0 103.754200u {vdd} 113.751600u {vdd} 113.752300u 0 123.753200u 0 123.754200u {vdd})
rorder gorder order 1k
vgorder_b gorder_b 0 pwl(0.000000u 0 13.753200u 0 13.754200u {vdd} 23.751600u {vdd} 23.752300u 0 33.753200u 0 33.754200u {vdd} 43.751600u {vdd} 43.752300u 0 53.753200u 0 53.754200u {vdd} 63.751600u {vdd} 63.752300u 0 73.753200u 0 73.754200u {vdd} 83.751600u {vdd} 83.752300u 0 93.753200u 0 93.754200u {vdd} 103.751600u {vdd} 103.752300u 0 113.753200u 0 113.754200u {vdd} 123.751600u {vdd} 123.752300u 0)
rorder_b gorder_b order_b 1k
vgbs gbs 0 pwl(0.000000u 0 13.753300u 0 13.754300u {vdd} 53.751700u {vdd} 53.752400u 0 113.753300u 0 113.754300u {vdd} 123.751700u {vdd} 123.752400u 0)
rbs gbs bs 1k
vgbs_b gbs_b 0 pwl(0.000000u {vdd} 13.751700u {vdd} 13.752400u 0 53.753300u 0 53.754300u {vdd} 113.751700u {vdd} 113.752400u 0 123.753300u 0 123.754300u {vdd})
rbs_b gbs_b bs_b 1k

* DEVICES UNDER TEST
xbias vdda 0 pd pd_b vbp vbpc ib_ota1 ib_ota2 ib_cmp vcm rt_bias
xfe vdda 0 vbp vbpc dir0 dir1 dir2 dir3 dir4 dir5 dir0_b dir1_b dir2_b dir3_b dir4_b dir5_b qa qb rt_frontend

* SINK LOADS
* each sink ends in a diode-connected mirror input as in the OTAs and the comparator
xlib_ota1 ib_ota1 ib_ota1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlib_ota2 ib_ota2 ib_ota2 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlib_cmp ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INTEGRATOR 1 NETWORK
* The OTA pins sit on vcm, so the summing nodes are held as by an ideal virtual ground and the
* diode nodes see the full charge of every packet.
xsc1 vdda 0 qa qb vcm vcm vcm vcm vcm y1p y1n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ bs bs_b swap swap_b order order_b rst rst_b rt_sc1

* REFERENCE TRANSISTOR
* a third copy of one transistor, stepped between one and five units in the same run
* Each level is held 30 us, six self-heating time constants, and every step falls 7.5 us into a
* cycle, clear of the clock and select edges.
xqr1 ref ref 0 0 npn13G2 Nx=1
xqr2 ref ref 0 0 npn13G2 Nx=1
iref 0 ref pwl(0u 1u 27.500000u 1u 27.510000u 5u 57.500000u 5u 57.510000u 1u 87.500000u 1u 87.510000u 5u 117.500000u 5u 117.510000u 1u)
vrefhi refhi 0 pwl(0u 0 27.500000u 0 27.510000u {vdd} 57.500000u {vdd} 57.510000u 0 87.500000u 0 87.510000u {vdd} 117.500000u {vdd} 117.510000u 0)

.control
set num_threads=1
save v(qa) v(qb) v(swap) v(phi1) v(ref) v(refhi)
* With Cu at 50 fF, a 100 ns step cap let one sample stop at a phi2d edge in an npn13G2.
tran 5n 125.500000u 0 50n
set wr_singlescale
set wr_vecnames
wrdata frontend.txt v(qa) v(qb) v(swap) v(phi1) v(ref) v(refhi)
.endc

.end
