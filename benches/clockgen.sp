* rt_clockgen: non-overlap, bottom-plate delay and edge times under switch-gate loads
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/rt_levelup.spice
.include spice/rt_clockgen.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmc vdda vdda_cg 0
vml vdda vdda_lu 0

* PHASE BIT
* High in slots 0 and 1, low in slots 2 and 3 of each 10 us cycle. The sequencer drives both polarities, each
* through its own inverter.
vph src 0 pulse(0 {vddd} 1u 1n 1n 4.999u 10u)
vphb srcb 0 pulse({vddd} 0 1u 1n 1n 4.999u 10u)
rsrc src a 1k
rsrcb srcb ab 1k
xinv phl ab vddd 0 sg13g2_inv_1
xinvb phl_b a vddd 0 sg13g2_inv_1
xlu vddd vdda_lu 0 phl phl_b ph ph_b rt_levelup

* DEVICE UNDER TEST
xcg vdda_cg 0 ph ph_b phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b rt_clockgen

* SWITCH-GATE LOADS
* each phase drives about 200 fF of transmission-gate halves held at vcm, and 100 fF of wire
vvcm vcm 0 1.2
xg1 vcm phi1 vcm 0 sg13_hv_nmos w=96u l=0.45u as=32.64p ad=32.64p ps=192.68u pd=192.68u
xg2 vcm phi1d vcm 0 sg13_hv_nmos w=96u l=0.45u as=32.64p ad=32.64p ps=192.68u pd=192.68u
xg3 vcm phi2 vcm 0 sg13_hv_nmos w=96u l=0.45u as=32.64p ad=32.64p ps=192.68u pd=192.68u
xg4 vcm phi2d vcm 0 sg13_hv_nmos w=96u l=0.45u as=32.64p ad=32.64p ps=192.68u pd=192.68u
xg5 vcm phi1_b vcm vdda sg13_hv_pmos w=128u l=0.4u as=43.52p ad=43.52p ps=256.68u pd=256.68u
xg6 vcm phi1d_b vcm vdda sg13_hv_pmos w=128u l=0.4u as=43.52p ad=43.52p ps=256.68u pd=256.68u
xg7 vcm phi2_b vcm vdda sg13_hv_pmos w=128u l=0.4u as=43.52p ad=43.52p ps=256.68u pd=256.68u
xg8 vcm phi2d_b vcm vdda sg13_hv_pmos w=128u l=0.4u as=43.52p ad=43.52p ps=256.68u pd=256.68u
xw1 phi1 0 cparasitic c=100f
xw2 phi1d 0 cparasitic c=100f
xw3 phi2 0 cparasitic c=100f
xw4 phi2d 0 cparasitic c=100f
xw5 phi1_b 0 cparasitic c=100f
xw6 phi1d_b 0 cparasitic c=100f
xw7 phi2_b 0 cparasitic c=100f
xw8 phi2d_b 0 cparasitic c=100f

.tran 5n 22u

.control
set num_threads=1
save v(vdda) v(phl) v(ph) phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b i(vmc)
run
let vlo = 0.1 * v(vdda)[0]
let vhi = 0.9 * v(vdda)[0]
let vmid = 0.5 * v(vdda)[0]
let lmid = 0.5 * vecmax(v(phl))

* PHI1 TO PHI2, PH FALLING AT 16 US
* ph starts low, so phi2 has one edge more than phi1 of each sense
* off: a true phase below 10 % or a complement above 90 % of vdda, on: the reverse
meas tran off_a1 when v(phi1)=$&vlo fall=2
meas tran off_a2 when v(phi1d)=$&vlo fall=2
meas tran off_a3 when v(phi1_b)=$&vhi rise=2
meas tran off_a4 when v(phi1d_b)=$&vhi rise=2
meas tran on_a1 when v(phi2)=$&vlo rise=2
meas tran on_a2 when v(phi2d)=$&vlo rise=2
meas tran on_a3 when v(phi2_b)=$&vhi fall=2
meas tran on_a4 when v(phi2d_b)=$&vhi fall=2
compose offs_a values off_a1 off_a2 off_a3 off_a4
compose ons_a values on_a1 on_a2 on_a3 on_a4
let gap12 = vecmin(ons_a) - vecmax(offs_a)

* PHI2 TO PHI1, PH RISING AT 21 US
meas tran off_b1 when v(phi2)=$&vlo fall=3
meas tran off_b2 when v(phi2d)=$&vlo fall=3
meas tran off_b3 when v(phi2_b)=$&vhi rise=3
meas tran off_b4 when v(phi2d_b)=$&vhi rise=3
meas tran on_b1 when v(phi1)=$&vlo rise=3
meas tran on_b2 when v(phi1d)=$&vlo rise=3
meas tran on_b3 when v(phi1_b)=$&vhi fall=3
meas tran on_b4 when v(phi1d_b)=$&vhi fall=3
compose offs_b values off_b1 off_b2 off_b3 off_b4
compose ons_b values on_b1 on_b2 on_b3 on_b4
let gap21 = vecmin(ons_b) - vecmax(offs_b)

* EDGE TIMES FROM THE LOGIC EDGE AT HALF SWING
meas tran ph_fall when v(phl)=$&lmid fall=2
meas tran ph_rise when v(phl)=$&lmid rise=3
meas tran phi1_fall when v(phi1)=$&vmid fall=2
meas tran phi1d_fall when v(phi1d)=$&vmid fall=2
meas tran phi2_rise when v(phi2)=$&vmid rise=2
meas tran phi2d_rise when v(phi2d)=$&vmid rise=2
meas tran phi2_fall when v(phi2)=$&vmid fall=3
meas tran phi2d_fall when v(phi2d)=$&vmid fall=3
meas tran phi1_rise when v(phi1)=$&vmid rise=3
meas tran phi1d_rise when v(phi1d)=$&vmid rise=3

* CLOCK GENERATOR VDDA CURRENT OVER ONE CYCLE
meas tran i_cg avg i(vmc) from=11u to=21u

let nonoverlap12_ns = 1e9 * gap12
let nonoverlap21_ns = 1e9 * gap21
let nonoverlap_ns = 1e9 * ((gap12 + gap21) - abs(gap12 - gap21)) / 2
let delay1_ns = 1e9 * (phi1d_fall - phi1_fall)
let delay2_ns = 1e9 * (phi2d_fall - phi2_fall)
let delayed_ns = (delay1_ns + delay2_ns - abs(delay1_ns - delay2_ns)) / 2
let edge_phi1_fall_ns = 1e9 * (phi1_fall - ph_fall)
let edge_phi1d_fall_ns = 1e9 * (phi1d_fall - ph_fall)
let edge_phi2_rise_ns = 1e9 * (phi2_rise - ph_fall)
let edge_phi2d_rise_ns = 1e9 * (phi2d_rise - ph_fall)
let edge_phi2_fall_ns = 1e9 * (phi2_fall - ph_rise)
let edge_phi2d_fall_ns = 1e9 * (phi2d_fall - ph_rise)
let edge_phi1_rise_ns = 1e9 * (phi1_rise - ph_rise)
let edge_phi1d_rise_ns = 1e9 * (phi1d_rise - ph_rise)
let i_clockgen_ua = 1e6 * abs(i_cg)
print nonoverlap_ns nonoverlap12_ns nonoverlap21_ns delayed_ns delay1_ns delay2_ns
print edge_phi1_fall_ns edge_phi1d_fall_ns edge_phi2_rise_ns edge_phi2d_rise_ns
print edge_phi2_fall_ns edge_phi2d_fall_ns edge_phi1_rise_ns edge_phi1d_rise_ns
print i_clockgen_ua
rusage all
.endc
.end
