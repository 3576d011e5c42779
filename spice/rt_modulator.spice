.subckt rt_modulator vdda vddd vss qa qb vcm ib_ota1 ib_ota2 ib_cmp phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ bs bs_b swap swap_b order order_b rst rst_b strobe strobe_b cmp

* INTEGRATOR 1
xsc1 vdda vss qa qb vcm oinp1 oinn1 ooutp1 ooutn1 y1p y1n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ bs bs_b swap swap_b order order_b rst rst_b rt_sc1
xota1 vdda vss oinp1 oinn1 ooutp1 ooutn1 ib_ota1 vcm phi1 phi1_b phi2 phi2_b cmfb1 cmfb1 rt_ota

* INTEGRATOR 2
xsc2 vdda vss y1p y1n vcm oinp2 oinn2 y2p y2n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ bs bs_b rst rst_b rt_sc2
xota2 vdda vss oinp2 oinn2 y2p y2n ib_ota2 vcm phi1 phi1_b phi2 phi2_b cmfb2 cmfb2 rt_ota

* COMPARATOR
xcmp vdda vddd vss y2p y2n strobe strobe_b ib_cmp cmp rt_comparator

* WIRES
* integrator outputs run from OTA1 across to the second integrator and the comparator
xcw1 y1p vss cparasitic c=8f
xcw2 y1n vss cparasitic c=8f
xcw3 y2p vss cparasitic c=6f
xcw4 y2n vss cparasitic c=6f
.ends rt_modulator
