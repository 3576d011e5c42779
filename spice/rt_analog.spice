.subckt rt_analog vdda vddd vss pd pd_b ph ph_b dir0 dir1 dir2 dir3 dir4 dir5 dir0_b dir1_b dir2_b dir3_b dir4_b dir5_b
+ swap swap_b order order_b bs bs_b int_reset int_reset_b cmp

* LEVEL SHIFTERS
* pd and int_reset settle in power-down and reset when vddd is absent
xlpd vddd vdda vss pd pd_b pd_h pd_hb rt_levelup_set
xlrst vddd vdda vss int_reset int_reset_b rst_h rst_hb rt_levelup_set
xlph vddd vdda vss ph ph_b ph_h ph_hb rt_levelup
xlbs vddd vdda vss bs bs_b bs_h bs_hb rt_levelup
xlswap vddd vdda vss swap swap_b swap_h swap_hb rt_levelup
xlord vddd vdda vss order order_b order_h order_hb rt_levelup
xld0 vddd vdda vss dir0 dir0_b dir0_h dir0_hb rt_levelup
xld1 vddd vdda vss dir1 dir1_b dir1_h dir1_hb rt_levelup
xld2 vddd vdda vss dir2 dir2_b dir2_h dir2_hb rt_levelup
xld3 vddd vdda vss dir3 dir3_b dir3_h dir3_hb rt_levelup
xld4 vddd vdda vss dir4 dir4_b dir4_h dir4_hb rt_levelup
xld5 vddd vdda vss dir5 dir5_b dir5_h dir5_hb rt_levelup

* PHASES
xclk vdda vss ph_h ph_hb phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b rt_clockgen

* BIAS AND FRONT END
xbias vdda vss pd_h pd_hb vbp vbpc ib_ota1 ib_ota2 ib_cmp vcm rt_bias
xfe vdda vss vbp vbpc dir0_h dir1_h dir2_h dir3_h dir4_h dir5_h dir0_hb dir1_hb dir2_hb dir3_hb dir4_hb dir5_hb qa qb
+ rt_frontend

* MODULATOR
* The comparator evaluates while ph is high, strobed as phi1 begins.
xmod vdda vddd vss qa qb vcm ib_ota1 ib_ota2 ib_cmp phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ bs_h bs_hb swap_h swap_hb order_h order_hb rst_h rst_hb ph_h ph_hb cmp rt_modulator

* WIRES
* each phase spans both integrators, about 300 um of second metal
xcw1 phi1 vss cparasitic c=25f
xcw2 phi1_b vss cparasitic c=25f
xcw3 phi1d vss cparasitic c=25f
xcw4 phi1d_b vss cparasitic c=25f
xcw5 phi2 vss cparasitic c=25f
xcw6 phi2_b vss cparasitic c=25f
xcw7 phi2d vss cparasitic c=25f
xcw8 phi2d_b vss cparasitic c=25f
* diode nodes and the bias lines reach across the macro
xcw9 qa vss cparasitic c=12f
xcw10 qb vss cparasitic c=12f
xcw11 vcm vss cparasitic c=30f
xcw12 vbp vss cparasitic c=15f
xcw13 vbpc vss cparasitic c=15f
xcw14 bs_h vss cparasitic c=15f
xcw15 bs_hb vss cparasitic c=15f
xcw16 swap_h vss cparasitic c=10f
xcw17 swap_hb vss cparasitic c=10f
xcw18 order_h vss cparasitic c=15f
xcw19 order_hb vss cparasitic c=15f
xcw20 rst_h vss cparasitic c=15f
xcw21 rst_hb vss cparasitic c=15f
.ends rt_analog
