* rt_sc1 charge packets around OTA1, loaded by int2

* SUPPLIES AND BIAS
* The summing nodes and the CMFB nodes have no DC path, so the deck starts from a
* 1 us supply ramp (tran uic) instead of an operating point.
Vsup vsup 0 PWL(0 0 1u {vdd})
Rsup vsup vdda 1
Vsup1 vsup1 0 PWL(0 0 1u {vdd})
Rsup1 vsup1 vdda1 1
Vsup2 vsup2 0 PWL(0 0 1u {vdd})
Rsup2 vsup2 vdda2 1
Vcm vcmsrc 0 PWL(0 0 1u 1.2)
Rcm vcmsrc vcm 2k
* stands in for the decoupling of rt_bias
Ccm vcm 0 10p
Ib1 ib1 0 1u
Ib2 ib2 0 1u

* DIODE NODES
* Each node is a two-unit npn13G2 diode fed 1 or 5 uA, as in rt_frontend. The currents
* swap with swap, 10 ns after it, as the front end steers its sources.
XQA1 qa qa 0 0 npn13G2
XQA2 qa qa 0 0 npn13G2
XQB1 qb qb 0 0 npn13G2
XQB2 qb qb 0 0 npn13G2
Iqa vdda qa PWL(0 1u 72.5u 1u 72.51u 5u)
Iqb vdda qb PWL(0 5u 72.5u 5u 72.51u 1u)
Cfea qa 0 50f
Cfeb qb 0 50f

* CLOCK PHASES
* Period 10 us. phi1 and phi1d while ph = 1 (0 to 5 us), phi2 and phi2d while ph = 0,
* 25 ns of non-overlap, 1 ns edges. With 5 ns edges the run stopped on phi2d edges in an npn13G2 at
* three crossings, as in the front-end mismatch bench.
Vp1 np1 0 PULSE(0 {vdd} 40n 1n 1n 4.961u 10u)
Vp1b np1b 0 PULSE({vdd} 0 40n 1n 1n 4.961u 10u)
Vp1d np1d 0 PULSE(0 {vdd} 50n 1n 1n 4.961u 10u)
Vp1db np1db 0 PULSE({vdd} 0 50n 1n 1n 4.961u 10u)
Vp2 np2 0 PULSE(0 {vdd} 5.04u 1n 1n 4.961u 10u)
Vp2b np2b 0 PULSE({vdd} 0 5.04u 1n 1n 4.961u 10u)
Vp2d np2d 0 PULSE(0 {vdd} 5.05u 1n 1n 4.961u 10u)
Vp2db np2db 0 PULSE({vdd} 0 5.05u 1n 1n 4.961u 10u)
Rp1 np1 phi1 500
Rp1b np1b phi1_b 500
Rp1d np1d phi1d 500
Rp1db np1db phi1d_b 500
Rp2 np2 phi2 500
Rp2b np2b phi2_b 500
Rp2d np2d phi2d 500
Rp2db np2db phi2d_b 500

* CONTROLS
* Three reset cycles, then eight cycles: bs alternates every cycle, order every two
* and swap every four, all changing 2.5 us into the cycle.
Vbs nbs 0 PULSE(0 {vdd} 42.5u 1n 1n 9.999u 20u)
Vbsb nbsb 0 PULSE({vdd} 0 42.5u 1n 1n 9.999u 20u)
Vord nord 0 PULSE(0 {vdd} 52.5u 1n 1n 19.999u 40u)
Vordb nordb 0 PULSE({vdd} 0 52.5u 1n 1n 19.999u 40u)
Vswp nswp 0 PULSE(0 {vdd} 72.5u 1n 1n 39.999u 80u)
Vswpb nswpb 0 PULSE({vdd} 0 72.5u 1n 1n 39.999u 80u)
Vrst nrst 0 PWL(0 {vdd} 30u {vdd} 30.005u 0)
Vrstb nrstb 0 PWL(0 0 30u 0 30.005u {vdd})
Rbs nbs bs 1k
Rbsb nbsb bs_b 1k
Rord nord order 1k
Rordb nordb order_b 1k
Rswp nswp swap 1k
Rswpb nswpb swap_b 1k
Rrst nrst rst 1k
Rrstb nrstb rst_b 1k

* INTEGRATOR 1
XOTA1 vdda1 0 oinp1 oinn1 ooutp1 ooutn1 ib1 vcm phi1 phi1_b phi2 phi2_b cmfb1 cmfb1 rt_ota
XSC1 vdda 0 qa qb vcm oinp1 oinn1 ooutp1 ooutn1 y1p y1n phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b bs bs_b swap swap_b order order_b rst rst_b rt_sc1

* INTEGRATOR 2 AS THE LOAD
XSC2 vdda 0 y1p y1n vcm oinp2 oinn2 y2p y2n phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b bs bs_b rst rst_b rt_sc2
XOTA2 vdda2 0 oinp2 oinn2 y2p y2n ib2 vcm phi1 phi1_b phi2 phi2_b cmfb2 cmfb2 rt_ota
* comparator input
Ccmpp y2p 0 30f
Ccmpn y2n 0 30f

* UNIT CAPACITOR
* One cap_cmim unit on a 1 V/us ramp gives Cu at the corner.
XCU cu 0 cap_cmim w=5.72u l=5.72u
Vcu cu 0 PWL(0 0 1u 0 2u 1)

.control
set num_threads=1
save v(y1p) v(y1n) v(y2p) v(y2n) v(qa) v(qb) i(vsup1) i(vsup2) i(vcu)
tran 50n 115.1u uic
let y1d = v(y1p) - v(y1n)
let y2d = v(y2p) - v(y2n)

* unit and feedback capacitance
meas tran icu avg i(vcu) from=1.2u to=1.8u
let cu = abs(icu) * 1e-6
let cf1 = 8 * cu

* y1d before phi2 of cycles 3 to 11, as int2 samples it
let yend = vector(9)
let ymid = vector(8)
let yfin = vector(8)
let k = 0
while k < 9
  let tk = (10 * (k + 3) + 4.99) * 1e-6
  meas tran yk find y1d at=$&tk
  let yend[k] = yk
  if k < 8
    let tm = (10 * (k + 3) + 7.54) * 1e-6
    let tf = (10 * (k + 3) + 9.99) * 1e-6
    meas tran ym find y1d at=$&tm
    meas tran yf find y1d at=$&tf
    let ymid[k] = ym
    let yfin[k] = yf
  end
  let k = k + 1
end

* packets in fC, differential charge Cf1 * dy1d
let dy = yend[1,8] - yend[0,7]
let q = dy * cf1 * 1e15
let settle = 100 * abs(ymid - yfin) / abs(dy)
let qd = vector(4)
let qv = vector(4)
let k = 0
while k < 4
  let qd[k] = q[2 * k]
  let qv[k] = q[2 * k + 1]
  let k = k + 1
end
let packet_dvbe = mean(qd)
let packet_vbe = mean(qv)
let ratio = packet_dvbe / packet_vbe
let spread_dvbe = 100 * (vecmax(qd) - vecmin(qd)) / abs(packet_dvbe)
let spread_vbe = 100 * (vecmax(qv) - vecmin(qv)) / abs(packet_vbe)
let settle_worst = vecmax(settle)

* diode voltages at the end of phi1, swap = 0
meas tran vqa find v(qa) at=34.99u
meas tran vqb find v(qb) at=34.99u
let dvbe = vqb - vqa
let ratio_ideal = -12 * dvbe / vqb
let ratio_error = 100 * (ratio / ratio_ideal - 1)

* OTA supply currents over one cycle
meas tran iota1 avg i(vsup1) from=40u to=50u
meas tran iota2 avg i(vsup2) from=40u to=50u
let i1 = -iota1 * 1e6
let i2 = -iota2 * 1e6

let cu_ff = cu * 1e15
let cf1_ff = cf1 * 1e15
let dvbe_mv = dvbe * 1e3
echo "unit_cap_ff = $&cu_ff"
echo "cf1_ff = $&cf1_ff"
echo "vbe_v = $&vqb"
echo "dvbe_mv = $&dvbe_mv"
let qd0 = qd[0]
let qv0 = qv[0]
let qd1 = qd[1]
let qv1 = qv[1]
let qd2 = qd[2]
let qv2 = qv[2]
let qd3 = qd[3]
let qv3 = qv[3]
echo "packet_dvbe_o0s0_fc = $&qd0"
echo "packet_vbe_o0s0_fc = $&qv0"
echo "packet_dvbe_o1s0_fc = $&qd1"
echo "packet_vbe_o1s0_fc = $&qv1"
echo "packet_dvbe_o0s1_fc = $&qd2"
echo "packet_vbe_o0s1_fc = $&qv2"
echo "packet_dvbe_o1s1_fc = $&qd3"
echo "packet_vbe_o1s1_fc = $&qv3"
echo "packet_dvbe_fc = $&packet_dvbe"
echo "packet_vbe_fc = $&packet_vbe"
echo "packet_dvbe_spread_pct = $&spread_dvbe"
echo "packet_vbe_spread_pct = $&spread_vbe"
echo "packet_ratio = $&ratio"
echo "packet_ratio_ideal = $&ratio_ideal"
echo "packet_ratio_error_pct = $&ratio_error"
echo "settle_error_pct = $&settle_worst"
echo "ota1_current_ua = $&i1"
echo "ota2_current_ua = $&i2"
rusage all
.endc

.end
