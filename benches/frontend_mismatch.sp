* front-end mismatch: rt_bias and rt_frontend loaded by rt_sc1 over one rotation

.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ_mismatch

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
* phi2 falls at the cycle start and phi1 opens 5 us later; the delayed phases trail by 15 ns
vgphi1 gphi1 0 pulse({vdd} 0 5.000000u 5n 5n 5.030000u 10u)
vgphi1_b gphi1_b 0 pulse(0 {vdd} 5.000000u 5n 5n 5.030000u 10u)
rphi1 gphi1 phi1 1k
rphi1_b gphi1_b phi1_b 1k
vgphi1d gphi1d 0 pulse({vdd} 0 5.015000u 5n 5n 5.030000u 10u)
vgphi1d_b gphi1d_b 0 pulse(0 {vdd} 5.015000u 5n 5n 5.030000u 10u)
rphi1d gphi1d phi1d 1k
rphi1d_b gphi1d_b phi1d_b 1k
vgphi2 gphi2 0 pulse(0 {vdd} 5.035000u 5n 5n 4.960000u 10u)
vgphi2_b gphi2_b 0 pulse({vdd} 0 5.035000u 5n 5n 4.960000u 10u)
rphi2 gphi2 phi2 1k
rphi2_b gphi2_b phi2_b 1k
vgphi2d gphi2d 0 pulse(0 {vdd} 5.050000u 5n 5n 4.960000u 10u)
vgphi2d_b gphi2d_b 0 pulse({vdd} 0 5.050000u 5n 5n 4.960000u 10u)
rphi2d gphi2d phi2d 1k
rphi2d_b gphi2d_b phi2d_b 1k

* ELEMENT-MATCHING STATE, ORDER AND BITSTREAM
* state k = cycle mod 12 after one settling cycle, every line changing 3.75 us into phi1
vgdir0 gdir0 0 pwl(0.000000u {vdd} 23.750000u {vdd} 23.755000u 0 83.750000u 0 83.755000u {vdd})
vgdir0_b gdir0_b 0 pwl(0.000000u 0 23.750000u 0 23.755000u {vdd} 83.750000u {vdd} 83.755000u 0)
rdir0 gdir0 dir0 1k
rdir0_b gdir0_b dir0_b 1k
vgdir1 gdir1 0 pwl(0.000000u {vdd} 13.750000u {vdd} 13.755000u 0 23.750000u 0 23.755000u {vdd} 33.750000u {vdd} 33.755000u 0 73.750000u 0 73.755000u {vdd} 83.750000u {vdd} 83.755000u 0 93.750000u 0 93.755000u {vdd})
vgdir1_b gdir1_b 0 pwl(0.000000u 0 13.750000u 0 13.755000u {vdd} 23.750000u {vdd} 23.755000u 0 33.750000u 0 33.755000u {vdd} 73.750000u {vdd} 73.755000u 0 83.750000u 0 83.755000u {vdd} 93.750000u {vdd} 93.755000u 0)
rdir1 gdir1 dir1 1k
rdir1_b gdir1_b dir1_b 1k
vgdir2 gdir2 0 pwl(0.000000u {vdd} 13.750000u {vdd} 13.755000u 0 33.750000u 0 33.755000u {vdd} 43.750000u {vdd} 43.755000u 0 73.750000u 0 73.755000u {vdd} 93.750000u {vdd} 93.755000u 0 103.750000u 0 103.755000u {vdd})
vgdir2_b gdir2_b 0 pwl(0.000000u 0 13.750000u 0 13.755000u {vdd} 33.750000u {vdd} 33.755000u 0 43.750000u 0 43.755000u {vdd} 73.750000u {vdd} 73.755000u 0 93.750000u 0 93.755000u {vdd} 103.750000u {vdd} 103.755000u 0)
rdir2 gdir2 dir2 1k
rdir2_b gdir2_b dir2_b 1k
vgdir3 gdir3 0 pwl(0.000000u {vdd} 13.750000u {vdd} 13.755000u 0 43.750000u 0 43.755000u {vdd} 53.750000u {vdd} 53.755000u 0 73.750000u 0 73.755000u {vdd} 103.750000u {vdd} 103.755000u 0 113.750000u 0 113.755000u {vdd})
vgdir3_b gdir3_b 0 pwl(0.000000u 0 13.750000u 0 13.755000u {vdd} 43.750000u {vdd} 43.755000u 0 53.750000u 0 53.755000u {vdd} 73.750000u {vdd} 73.755000u 0 103.750000u 0 103.755000u {vdd} 113.750000u {vdd} 113.755000u 0)
rdir3 gdir3 dir3 1k
rdir3_b gdir3_b dir3_b 1k
vgdir4 gdir4 0 pwl(0.000000u {vdd} 13.750000u {vdd} 13.755000u 0 53.750000u 0 53.755000u {vdd} 63.750000u {vdd} 63.755000u 0 73.750000u 0 73.755000u {vdd} 113.750000u {vdd} 113.755000u 0 123.750000u 0 123.755000u {vdd})
vgdir4_b gdir4_b 0 pwl(0.000000u 0 13.750000u 0 13.755000u {vdd} 53.750000u {vdd} 53.755000u 0 63.750000u 0 63.755000u {vdd} 73.750000u {vdd} 73.755000u 0 113.750000u 0 113.755000u {vdd} 123.750000u {vdd} 123.755000u 0)
rdir4 gdir4 dir4 1k
rdir4_b gdir4_b dir4_b 1k
vgdir5 gdir5 0 pwl(0.000000u 0 63.750000u 0 63.755000u {vdd} 123.750000u {vdd} 123.755000u 0)
vgdir5_b gdir5_b 0 pwl(0.000000u {vdd} 63.750000u {vdd} 63.755000u 0 123.750000u 0 123.755000u {vdd})
rdir5 gdir5 dir5 1k
rdir5_b gdir5_b dir5_b 1k
vgswap gswap 0 pwl(0.000000u {vdd} 13.750000u {vdd} 13.755000u 0 73.750000u 0 73.755000u {vdd})
vgswap_b gswap_b 0 pwl(0.000000u 0 13.750000u 0 13.755000u {vdd} 73.750000u {vdd} 73.755000u 0)
rswap gswap swap 1k
rswap_b gswap_b swap_b 1k
vgorder gorder 0 pwl(0.000000u {vdd} 13.750000u {vdd} 13.755000u 0 23.750000u 0 23.755000u {vdd} 33.750000u {vdd} 33.755000u 0 43.750000u 0 43.755000u {vdd} 53.750000u {vdd} 53.755000u 0 63.750000u 0 63.755000u {vdd} 73.750000u {vdd} 73.755000u 0 83.750000u 0 83.755000u {vdd} 93.750000u {vdd} 93.755000u 0 103.750000u 0 103.755000u {vdd} 113.750000u {vdd} 113.755000u 0 123.750000u 0 123.755000u {vdd})
vgorder_b gorder_b 0 pwl(0.000000u 0 13.750000u 0 13.755000u {vdd} 23.750000u {vdd} 23.755000u 0 33.750000u 0 33.755000u {vdd} 43.750000u {vdd} 43.755000u 0 53.750000u 0 53.755000u {vdd} 63.750000u {vdd} 63.755000u 0 73.750000u 0 73.755000u {vdd} 83.750000u {vdd} 83.755000u 0 93.750000u 0 93.755000u {vdd} 103.750000u {vdd} 103.755000u 0 113.750000u 0 113.755000u {vdd} 123.750000u {vdd} 123.755000u 0)
rorder gorder order 1k
rorder_b gorder_b order_b 1k
vgbs gbs 0 pwl(0.000000u 0 13.750000u 0 13.755000u {vdd} 53.750000u {vdd} 53.755000u 0 113.750000u 0 113.755000u {vdd} 123.750000u {vdd} 123.755000u 0)
vgbs_b gbs_b 0 pwl(0.000000u {vdd} 13.750000u {vdd} 13.755000u 0 53.750000u 0 53.755000u {vdd} 113.750000u {vdd} 113.755000u 0 123.750000u 0 123.755000u {vdd})
rbs gbs bs 1k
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
xqr1 ref ref 0 0 npn13G2 Nx=1
xqr2 ref ref 0 0 npn13G2 Nx=1
iref 0 ref pwl(0.000000u 1u 10.000000u 1u 10.010000u 5u 20.000000u 5u 20.010000u 1u 30.000000u 1u 30.010000u 5u 40.000000u 5u 40.010000u 1u)
vrefhi refhi 0 pwl(0.000000u 0 10.000000u 0 10.010000u {vdd} 20.000000u {vdd} 20.010000u 0 30.000000u 0 30.010000u {vdd} 40.000000u {vdd} 40.010000u 0)

.control
set num_threads=1
save v(qa) v(qb) v(swap) v(phi1) v(ref) v(refhi)
tran 5n 125.500000u 0 100n
set wr_singlescale
set wr_vecnames
wrdata frontend.txt v(qa) v(qb) v(swap) v(phi1) v(ref) v(refhi)
.endc

.end
