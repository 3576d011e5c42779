* ruddytherm loop gain of both integrators, differential and common mode
*
* The modulator's netlist is built here from its blocks, as in rt_modulator, so that each loop
* can be opened. Each loop is opened at a gate: a 1 GH inductor carries the operating point across
* the break and a 1 uF capacitor injects the test signal on the driven side, while a replica of the
* gates that the break removed loads the returning side. The phases are held as static levels, one
* analysis for each phase and bitstream value, and the worst margin of each kind is printed.
*
*   dm: T = -(v(sc side p) - v(sc side n)) / (v(OTA in p) - v(OTA in n)), opened at the OTA inputs
*   cm: T = -v(cmfb) / v(cmgate), opened between the CMFB sense output and the folding sinks
*
* A floating summing node and a floating CMFB node get their operating point through 1 GH inductors,
* exact at DC and open over the swept band. With 1 GOhm resistors in their place, neither Newton nor
* gmin or source stepping found an operating point.

.include spice/rt_bias.spice
.include spice/rt_frontend.spice
.include spice/rt_ota.spice
.include spice/rt_sc1.spice
.include spice/rt_sc2.spice
.include spice/rt_comparator.spice

* ph1 = 1 holds phase 1, 0 holds phase 2; bsv is the bitstream; a1, a2, c1, c2 pick the loop
.param ph1=1 bsv=0 a1=0 a2=0 c1=0 c2=0

* A 1 TOhm shunt on every node gives each operating point a path where a switch leaves a node open.
* Without it, a plain Newton start left a NaN in the solution, and gmin stepping as the first method
* found no operating point in phase 2 with the weak-inversion bias at one corner or another. With it,
* every state and corner converged from a plain Newton start. It lowers the low-frequency gain by
* about 0.2 dB and leaves the margins unchanged to 0.01 deg.
.option rshunt=1e12

* SUPPLIES
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 2
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 2

* STATIC CONTROLS
* level-shifter outputs, each from a 1 kOhm source
vphi1 phi1_s 0 {vdd * ph1}
rphi1 phi1_s phi1 1k
vphi1b phi1b_s 0 {vdd * (1 - ph1)}
rphi1b phi1b_s phi1_b 1k
vphi1d phi1d_s 0 {vdd * ph1}
rphi1d phi1d_s phi1d 1k
vphi1db phi1db_s 0 {vdd * (1 - ph1)}
rphi1db phi1db_s phi1d_b 1k
vphi2 phi2_s 0 {vdd * (1 - ph1)}
rphi2 phi2_s phi2 1k
vphi2b phi2b_s 0 {vdd * ph1}
rphi2b phi2b_s phi2_b 1k
vphi2d phi2d_s 0 {vdd * (1 - ph1)}
rphi2d phi2d_s phi2d 1k
vphi2db phi2db_s 0 {vdd * ph1}
rphi2db phi2db_s phi2d_b 1k
vbs bs_s 0 {vdd * bsv}
rbs bs_s bs 1k
vbsb bsb_s 0 {vdd * (1 - bsv)}
rbsb bsb_s bs_b 1k
rswap 0 swap 1k
rswapb vdda swap_b 1k
rorder 0 order 1k
rorderb vdda order_b 1k
rrst 0 rst 1k
rrstb vdda rst_b 1k
rstb 0 strobe 1k
rstbb vdda strobe_b 1k
rpd 0 pd 1k
rpdb vdda pd_b 1k
rdir0 vdda dir0 1k
rdir1 0 dir1 1k
rdir2 0 dir2 1k
rdir3 0 dir3 1k
rdir4 0 dir4 1k
rdir5 0 dir5 1k
rdir0b 0 dir0_b 1k
rdir1b vdda dir1_b 1k
rdir2b vdda dir2_b 1k
rdir3b vdda dir3_b 1k
rdir4b vdda dir4_b 1k
rdir5b vdda dir5_b 1k

* BIAS AND FRONT END
xbias vdda 0 pd pd_b vbp vbpc ib_ota1 ib_ota2 ib_cmp vcm rt_bias
xfe vdda 0 vbp vbpc dir0 dir1 dir2 dir3 dir4 dir5 dir0_b dir1_b dir2_b dir3_b dir4_b dir5_b qa qb rt_frontend
xcwqa qa 0 cparasitic c=12f
xcwqb qb 0 cparasitic c=12f
xcwvcm vcm 0 cparasitic c=30f

* INTEGRATOR 1
xsc1 vdda 0 qa qb vcm oinp1 oinn1 ooutp1 ooutn1 y1p y1n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ bs bs_b swap swap_b order order_b rst rst_b rt_sc1
xota1 vdda 0 ai1p ai1n ooutp1 ooutn1 ib_ota1 vcm phi1 phi1_b phi2 phi2_b cmfb1 cmg1 rt_ota

* INTEGRATOR 2
xsc2 vdda 0 y1p y1n vcm oinp2 oinn2 y2p y2n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ bs bs_b rst rst_b rt_sc2
xota2 vdda 0 ai2p ai2n y2p y2n ib_ota2 vcm phi1 phi1_b phi2 phi2_b cmfb2 cmg2 rt_ota

* COMPARATOR, the load of integrator 2
xcmp vdda vddd 0 y2p y2n strobe strobe_b ib_cmp cmp rt_comparator
xcmpload cmp_buffered cmp vddd 0 sg13g2_buf_1
* The SR latch holds the last decision, which is the bench's to choose. An inductor holds q at its
* power-up level, 0 V, because gmin stepping drops a nodeset and leaves the latch on its saddle point.
lhold xcmp.q 0 1g

* WIRES, as in rt_modulator
xcw1 y1p 0 cparasitic c=8f
xcw2 y1n 0 cparasitic c=8f
xcw3 y2p 0 cparasitic c=6f
xcw4 y2n 0 cparasitic c=6f

* DIFFERENTIAL BREAKS AT THE OTA INPUTS
* Keep the injection capacitors near 1 uF. With 1 F the admittances span so many decades that the
* AC solution of a common-mode loop turned to noise above 100 kHz.
l1p oinp1 ai1p 1g
l1n oinn1 ai1n 1g
c1p ai1p s1p 1u
c1n ai1n s1n 1u
vs1p s1p 0 dc 0 ac {a1}
vs1n s1n 0 dc 0 ac {a1} 180
l2p oinp2 ai2p 1g
l2n oinn2 ai2n 1g
c2p ai2p s2p 1u
c2n ai2n s2n 1u
vs2p s2p 0 dc 0 ac {a2}
vs2n s2n 0 dc 0 ac {a2} 180
* replica input transistors on the switched-capacitor side, biased as the real pair
brt1 rt1 0 v=v(xota1.tail)
brf1p rf1p 0 v=v(xota1.foldp)
brf1n rf1n 0 v=v(xota1.foldn)
xrp1p rf1p oinp1 rt1 rt1 sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrp1n rf1n oinn1 rt1 rt1 sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
brt2 rt2 0 v=v(xota2.tail)
brf2p rf2p 0 v=v(xota2.foldp)
brf2n rf2n 0 v=v(xota2.foldn)
xrp2p rf2p oinp2 rt2 rt2 sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrp2n rf2n oinn2 rt2 rt2 sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* operating point of the summing nodes: each OTA input follows the output it feeds back from
lh1p oinp1 ooutp1 1g
lh1n oinn1 ooutn1 1g
lh2p oinp2 y2p 1g
lh2n oinn2 y2n 1g

* COMMON-MODE BREAKS BETWEEN CMFB AND THE SINK GATES
lc1 cmfb1 cmg1 1g
cc1 cmg1 sc1 1u
vsc1 sc1 0 dc 0 ac {c1}
lc2 cmfb2 cmg2 1g
cc2 cmg2 sc2 1u
vsc2 sc2 0 dc 0 ac {c2}
* replica sink gates on the sense side, four units as in rt_ota
xrn1a rf1p cmfb1 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn1b rf1p cmfb1 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn1c rf1n cmfb1 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn1d rf1n cmfb1 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn2a rf2p cmfb2 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn2b rf2p cmfb2 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn2c rf2n cmfb2 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn2d rf2n cmfb2 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* operating point of the CMFB node: the sink reference plus the output common-mode error,
* which is where the switched-capacitor loop holds it
bh1 h1 0 v=v(xota1.vbnr) + (v(ooutp1) + v(ooutn1)) / 2 - v(vcm)
lhc1 h1 cmfb1 1g
bh2 h2 0 v=v(xota2.vbnr) + (v(y2p) + v(y2n)) / 2 - v(vcm)
lhc2 h2 cmfb2 1g

.control
set num_threads=1
let dm_worst = 1000
let cm_worst = 1000
let ok = 1
* loops 1 and 2 are the differential loops of integrators 1 and 2, loops 3 and 4 their common-mode loops
* three held states: phase 1, phase 2 with bs = 0, phase 2 with bs = 1
foreach state 1 2 3
  if $state eq 1
    alterparam ph1 = 1
    alterparam bsv = 0
  end
  if $state eq 2
    alterparam ph1 = 0
    alterparam bsv = 0
  end
  if $state eq 3
    alterparam ph1 = 0
    alterparam bsv = 1
  end
  foreach loop 1 2 3 4
    alterparam a1 = 0
    alterparam a2 = 0
    alterparam c1 = 0
    alterparam c2 = 0
    if $loop eq 1
      alterparam a1 = 1
    end
    if $loop eq 2
      alterparam a2 = 1
    end
    if $loop eq 3
      alterparam c1 = 1
    end
    if $loop eq 4
      alterparam c2 = 1
    end
    destroy all
    reset
    ac dec 20 100 1g
    if $loop eq 1
      let t = -(v(oinp1) - v(oinn1)) / (v(ai1p) - v(ai1n))
    end
    if $loop eq 2
      let t = -(v(oinp2) - v(oinn2)) / (v(ai2p) - v(ai2n))
    end
    if $loop eq 3
      let t = -v(cmfb1) / v(cmg1)
    end
    if $loop eq 4
      let t = -v(cmfb2) / v(cmg2)
    end
    let tdb = db(t)
    let tph = cph(t) * 180 / pi
    let f_ugf = -1
    let ph_ugf = -1000
    meas ac f_ugf when tdb=0 fall=1
    meas ac ph_ugf find tph when tdb=0 fall=1
    let pm = 180 + ph_ugf
    let lf_db = tdb[0]
    if f_ugf le 0
      echo "error: no unity-gain crossing for loop $loop in state $state"
      let ok = 0
    else
      let f_mhz = f_ugf / 1e6
      echo "state $state loop $loop: low-frequency gain $&lf_db dB, crossing $&f_mhz MHz, margin $&pm deg"
      if $loop le 2
        if pm lt dm_worst
          let dm_worst = pm
        end
      else
        if pm lt cm_worst
          let cm_worst = pm
        end
      end
    end
  end
end
if ok
  let dm_phase_margin_deg = dm_worst
  let cm_phase_margin_deg = cm_worst
  echo "dm_phase_margin_deg = $&dm_phase_margin_deg"
  echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
end
.endc

.end
