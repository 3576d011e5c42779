* rt_levelup and rt_levelup_set: delays, swing, static current and power-up state
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/rt_levelup.spice
.include spice/rt_levelup_set.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vm1 vdda vdda1 0
vm2 vdda vdda2 0

* LOGIC DRIVE
* four pulses at 400 kHz, edges 1.25 us apart as the sequencer's fastest
* The sequencer drives both polarities, each through its own inverter.
vclk src 0 pulse(0 {vddd} 1u 1n 1n 1.249u 2.5u 4)
vclkb srcb 0 pulse({vddd} 0 1u 1n 1n 1.249u 2.5u 4)
rsrc src a 1k
rsrcb srcb ab 1k
xinv1 in1 ab vddd 0 sg13g2_inv_1
xinv1b in1b a vddd 0 sg13g2_inv_1
xinv2 in2 ab vddd 0 sg13g2_inv_1
xinv2b in2b a vddd 0 sg13g2_inv_1

* DEVICES UNDER TEST
xlu vddd vdda1 0 in1 in1b out1 outb1 rt_levelup
xls vddd vdda2 0 in2 in2b out2 outb2 rt_levelup_set

* SWITCH-GATE LOADS
* about 100 fF on each output: steering-switch gates and the wire
vvcm vcm 0 1.2
xg1 vcm out1 vcm 0 sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xg2 vcm outb1 vcm vdda sg13_hv_pmos w=32u l=0.4u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xg3 vcm out2 vcm 0 sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xg4 vcm outb2 vcm vdda sg13_hv_pmos w=32u l=0.4u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xw1 out1 0 cparasitic c=50f
xw2 outb1 0 cparasitic c=50f
xw3 out2 0 cparasitic c=50f
xw4 outb2 0 cparasitic c=50f

* VDDD ABSENT WHILE VDDA RAMPS
vdda3 vdda3 0 pwl(0 0 1u 0 6u {vdd})
vddd3 vddd3 0 0
xinv3 in3 vddd3 vddd3 0 sg13g2_inv_1
xinv3b in3b vddd3 vddd3 0 sg13g2_inv_1
xps vddd3 vdda3 0 in3 in3b out3 outb3 rt_levelup_set
xw5 out3 0 cparasitic c=100f
xw6 outb3 0 cparasitic c=100f

* VDDD LOST WHILE OUT = 0
* The keeper must flip the pair on its own once vddd has gone.
vdda4 vdda4 0 {vdd}
vddd4 vddd4 0 pwl(0 {vddd} 3u {vddd} 3.1u 0)
xinv4 in4 vddd4 vddd4 0 sg13g2_inv_1
xinv4b in4b 0 vddd4 0 sg13g2_inv_1
xds vddd4 vdda4 0 in4 in4b out4 outb4 rt_levelup_set
xw7 out4 0 cparasitic c=100f
xw8 outb4 0 cparasitic c=100f

.tran 5n 150u

.control
set num_threads=1
save v(vdda) v(vddd) v(in1) v(in2) v(out1) v(outb1) v(out2) v(outb2) v(out3) v(outb3) v(out4) v(outb4) i(vm1) i(vm2)
run
let hvdd = v(vdda)[0] / 2
let hvddd = v(vddd)[0] / 2

* DELAYS AT THE SECOND AND THIRD PULSES
meas tran lu_rise_a trig v(in1) val=$&hvddd rise=2 targ v(out1) val=$&hvdd rise=2
meas tran lu_rise_b trig v(in1) val=$&hvddd rise=3 targ v(out1) val=$&hvdd rise=3
meas tran lu_bfall_a trig v(in1) val=$&hvddd rise=2 targ v(outb1) val=$&hvdd fall=2
meas tran lu_fall_a trig v(in1) val=$&hvddd fall=2 targ v(out1) val=$&hvdd fall=2
meas tran lu_fall_b trig v(in1) val=$&hvddd fall=3 targ v(out1) val=$&hvdd fall=3
meas tran lu_brise_a trig v(in1) val=$&hvddd fall=2 targ v(outb1) val=$&hvdd rise=2
meas tran ls_rise_a trig v(in2) val=$&hvddd rise=2 targ v(out2) val=$&hvdd rise=2
meas tran ls_rise_b trig v(in2) val=$&hvddd rise=3 targ v(out2) val=$&hvdd rise=3
meas tran ls_bfall_a trig v(in2) val=$&hvddd rise=2 targ v(outb2) val=$&hvdd fall=2
meas tran ls_fall_a trig v(in2) val=$&hvddd fall=2 targ v(out2) val=$&hvdd fall=2
meas tran ls_fall_b trig v(in2) val=$&hvddd fall=3 targ v(out2) val=$&hvdd fall=3
meas tran ls_brise_a trig v(in2) val=$&hvddd fall=2 targ v(outb2) val=$&hvdd rise=2

* SETTLED LEVELS, LOW STATE AT 3.4 US AND HIGH STATE AT 4.6 US
meas tran vdda_v find v(vdda) at=4.6u
meas tran o1_lo find v(out1) at=3.4u
meas tran o1_hi find v(out1) at=4.6u
meas tran b1_hi find v(outb1) at=3.4u
meas tran b1_lo find v(outb1) at=4.6u
meas tran o2_lo find v(out2) at=3.4u
meas tran o2_hi find v(out2) at=4.6u
meas tran b2_hi find v(outb2) at=3.4u
meas tran b2_lo find v(outb2) at=4.6u

* STATIC VDDA CURRENT, LAST 400 NS OF EACH STATE
meas tran i1_lo avg i(vm1) from=3.0u to=3.4u
meas tran i1_hi avg i(vm1) from=4.2u to=4.6u
meas tran i2_lo avg i(vm2) from=3.0u to=3.4u
meas tran i2_hi avg i(vm2) from=4.2u to=4.6u

* POWER-UP AND SUPPLY-LOSS STATES
meas tran set_out_v find v(out3) at=10.9u
meas tran set_outb_v find v(outb3) at=10.9u
meas tran drop_out_v find v(out4) at=149.9u
meas tran drop_outb_v find v(outb4) at=149.9u
meas tran drop_flip when v(out4)=$&hvdd rise=1

compose rises values lu_rise_a lu_rise_b lu_brise_a ls_rise_a ls_rise_b ls_brise_a
compose falls values lu_fall_a lu_fall_b lu_bfall_a ls_fall_a ls_fall_b ls_bfall_a
let lead1 = lu_rise_a - lu_bfall_a
let lead2 = lu_brise_a - lu_fall_a
let lead3 = ls_rise_a - ls_bfall_a
let lead4 = ls_brise_a - ls_fall_a
compose leads values lead1 lead2 lead3 lead4
let swing1 = o1_hi - o1_lo
let swing2 = b1_hi - b1_lo
let swing3 = o2_hi - o2_lo
let swing4 = b2_hi - b2_lo
compose swings values swing1 swing2 swing3 swing4
let c1 = abs(i1_lo)
let c2 = abs(i1_hi)
let c3 = abs(i2_lo)
let c4 = abs(i2_hi)
compose statics values c1 c2 c3 c4
let delay_rise_ns = 1e9 * vecmax(rises)
let delay_fall_ns = 1e9 * vecmax(falls)
let fall_lead_ns = 1e9 * vecmin(leads)
let swing_fraction = vecmin(swings) / vdda_v
let i_static_na = 1e9 * vecmax(statics)
let lu_static_low_na = 1e9 * abs(i1_lo)
let lu_static_high_na = 1e9 * abs(i1_hi)
let set_static_low_na = 1e9 * abs(i2_lo)
let set_static_high_na = 1e9 * abs(i2_hi)
let set_out_fraction = set_out_v / vdda_v
let drop_settle_us = 1e6 * (drop_flip - 3.1u)
print delay_rise_ns delay_fall_ns fall_lead_ns swing_fraction
print i_static_na lu_static_low_na lu_static_high_na set_static_low_na set_static_high_na
print set_out_v set_outb_v set_out_fraction drop_out_v drop_outb_v drop_settle_us
rusage all
.endc
.end
