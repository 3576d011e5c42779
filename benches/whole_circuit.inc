* WHOLE CIRCUIT
* the analog top, its blocks, and the sequencer in ngspice through d_cosim
.include ../spice/rt_analog.spice
.include ../spice/rt_modulator.spice
.include ../spice/rt_bias.spice
.include ../spice/rt_frontend.spice
.include ../spice/rt_ota.spice
.include ../spice/rt_sc1.spice
.include ../spice/rt_sc2.spice
.include ../spice/rt_comparator.spice
.include ../spice/rt_clockgen.spice
.include ../spice/rt_levelup.spice
.include ../spice/rt_levelup_set.spice

* SUPPLIES
* Both supplies ramp up from 0 V, so the run starts from a real power-up and needs no operating point.
* Each ramp is written point by point every 10 ns, because every point is a breakpoint: it holds the time
* step to 10 ns while the blocks cross their thresholds, and leaves the step free once the supplies are up.
vdda vdda_source 0 pwl(
+ 0u {vdd*0} 0.01u {vdd*0.005} 0.02u {vdd*0.01} 0.03u {vdd*0.015} 0.04u {vdd*0.02} 0.05u {vdd*0.025}
+ 0.06u {vdd*0.03} 0.07u {vdd*0.035} 0.08u {vdd*0.04} 0.09u {vdd*0.045} 0.1u {vdd*0.05}
+ 0.11u {vdd*0.055} 0.12u {vdd*0.06} 0.13u {vdd*0.065} 0.14u {vdd*0.07} 0.15u {vdd*0.075}
+ 0.16u {vdd*0.08} 0.17u {vdd*0.085} 0.18u {vdd*0.09} 0.19u {vdd*0.095} 0.2u {vdd*0.1}
+ 0.21u {vdd*0.105} 0.22u {vdd*0.11} 0.23u {vdd*0.115} 0.24u {vdd*0.12} 0.25u {vdd*0.125}
+ 0.26u {vdd*0.13} 0.27u {vdd*0.135} 0.28u {vdd*0.14} 0.29u {vdd*0.145} 0.3u {vdd*0.15}
+ 0.31u {vdd*0.155} 0.32u {vdd*0.16} 0.33u {vdd*0.165} 0.34u {vdd*0.17} 0.35u {vdd*0.175}
+ 0.36u {vdd*0.18} 0.37u {vdd*0.185} 0.38u {vdd*0.19} 0.39u {vdd*0.195} 0.4u {vdd*0.2}
+ 0.41u {vdd*0.205} 0.42u {vdd*0.21} 0.43u {vdd*0.215} 0.44u {vdd*0.22} 0.45u {vdd*0.225}
+ 0.46u {vdd*0.23} 0.47u {vdd*0.235} 0.48u {vdd*0.24} 0.49u {vdd*0.245} 0.5u {vdd*0.25}
+ 0.51u {vdd*0.255} 0.52u {vdd*0.26} 0.53u {vdd*0.265} 0.54u {vdd*0.27} 0.55u {vdd*0.275}
+ 0.56u {vdd*0.28} 0.57u {vdd*0.285} 0.58u {vdd*0.29} 0.59u {vdd*0.295} 0.6u {vdd*0.3}
+ 0.61u {vdd*0.305} 0.62u {vdd*0.31} 0.63u {vdd*0.315} 0.64u {vdd*0.32} 0.65u {vdd*0.325}
+ 0.66u {vdd*0.33} 0.67u {vdd*0.335} 0.68u {vdd*0.34} 0.69u {vdd*0.345} 0.7u {vdd*0.35}
+ 0.71u {vdd*0.355} 0.72u {vdd*0.36} 0.73u {vdd*0.365} 0.74u {vdd*0.37} 0.75u {vdd*0.375}
+ 0.76u {vdd*0.38} 0.77u {vdd*0.385} 0.78u {vdd*0.39} 0.79u {vdd*0.395} 0.8u {vdd*0.4}
+ 0.81u {vdd*0.405} 0.82u {vdd*0.41} 0.83u {vdd*0.415} 0.84u {vdd*0.42} 0.85u {vdd*0.425}
+ 0.86u {vdd*0.43} 0.87u {vdd*0.435} 0.88u {vdd*0.44} 0.89u {vdd*0.445} 0.9u {vdd*0.45}
+ 0.91u {vdd*0.455} 0.92u {vdd*0.46} 0.93u {vdd*0.465} 0.94u {vdd*0.47} 0.95u {vdd*0.475}
+ 0.96u {vdd*0.48} 0.97u {vdd*0.485} 0.98u {vdd*0.49} 0.99u {vdd*0.495} 1u {vdd*0.5} 1.01u {vdd*0.505}
+ 1.02u {vdd*0.51} 1.03u {vdd*0.515} 1.04u {vdd*0.52} 1.05u {vdd*0.525} 1.06u {vdd*0.53}
+ 1.07u {vdd*0.535} 1.08u {vdd*0.54} 1.09u {vdd*0.545} 1.1u {vdd*0.55} 1.11u {vdd*0.555}
+ 1.12u {vdd*0.56} 1.13u {vdd*0.565} 1.14u {vdd*0.57} 1.15u {vdd*0.575} 1.16u {vdd*0.58}
+ 1.17u {vdd*0.585} 1.18u {vdd*0.59} 1.19u {vdd*0.595} 1.2u {vdd*0.6} 1.21u {vdd*0.605}
+ 1.22u {vdd*0.61} 1.23u {vdd*0.615} 1.24u {vdd*0.62} 1.25u {vdd*0.625} 1.26u {vdd*0.63}
+ 1.27u {vdd*0.635} 1.28u {vdd*0.64} 1.29u {vdd*0.645} 1.3u {vdd*0.65} 1.31u {vdd*0.655}
+ 1.32u {vdd*0.66} 1.33u {vdd*0.665} 1.34u {vdd*0.67} 1.35u {vdd*0.675} 1.36u {vdd*0.68}
+ 1.37u {vdd*0.685} 1.38u {vdd*0.69} 1.39u {vdd*0.695} 1.4u {vdd*0.7} 1.41u {vdd*0.705}
+ 1.42u {vdd*0.71} 1.43u {vdd*0.715} 1.44u {vdd*0.72} 1.45u {vdd*0.725} 1.46u {vdd*0.73}
+ 1.47u {vdd*0.735} 1.48u {vdd*0.74} 1.49u {vdd*0.745} 1.5u {vdd*0.75} 1.51u {vdd*0.755}
+ 1.52u {vdd*0.76} 1.53u {vdd*0.765} 1.54u {vdd*0.77} 1.55u {vdd*0.775} 1.56u {vdd*0.78}
+ 1.57u {vdd*0.785} 1.58u {vdd*0.79} 1.59u {vdd*0.795} 1.6u {vdd*0.8} 1.61u {vdd*0.805}
+ 1.62u {vdd*0.81} 1.63u {vdd*0.815} 1.64u {vdd*0.82} 1.65u {vdd*0.825} 1.66u {vdd*0.83}
+ 1.67u {vdd*0.835} 1.68u {vdd*0.84} 1.69u {vdd*0.845} 1.7u {vdd*0.85} 1.71u {vdd*0.855}
+ 1.72u {vdd*0.86} 1.73u {vdd*0.865} 1.74u {vdd*0.87} 1.75u {vdd*0.875} 1.76u {vdd*0.88}
+ 1.77u {vdd*0.885} 1.78u {vdd*0.89} 1.79u {vdd*0.895} 1.8u {vdd*0.9} 1.81u {vdd*0.905}
+ 1.82u {vdd*0.91} 1.83u {vdd*0.915} 1.84u {vdd*0.92} 1.85u {vdd*0.925} 1.86u {vdd*0.93}
+ 1.87u {vdd*0.935} 1.88u {vdd*0.94} 1.89u {vdd*0.945} 1.9u {vdd*0.95} 1.91u {vdd*0.955}
+ 1.92u {vdd*0.96} 1.93u {vdd*0.965} 1.94u {vdd*0.97} 1.95u {vdd*0.975} 1.96u {vdd*0.98}
+ 1.97u {vdd*0.985} 1.98u {vdd*0.99} 1.99u {vdd*0.995} 2u {vdd*1})
rdda vdda_source vdda 2
vddd vddd_source 0 pwl(
+ 0u {vddd*0} 0.01u {vddd*0.01} 0.02u {vddd*0.02} 0.03u {vddd*0.03} 0.04u {vddd*0.04} 0.05u {vddd*0.05}
+ 0.06u {vddd*0.06} 0.07u {vddd*0.07} 0.08u {vddd*0.08} 0.09u {vddd*0.09} 0.1u {vddd*0.1}
+ 0.11u {vddd*0.11} 0.12u {vddd*0.12} 0.13u {vddd*0.13} 0.14u {vddd*0.14} 0.15u {vddd*0.15}
+ 0.16u {vddd*0.16} 0.17u {vddd*0.17} 0.18u {vddd*0.18} 0.19u {vddd*0.19} 0.2u {vddd*0.2}
+ 0.21u {vddd*0.21} 0.22u {vddd*0.22} 0.23u {vddd*0.23} 0.24u {vddd*0.24} 0.25u {vddd*0.25}
+ 0.26u {vddd*0.26} 0.27u {vddd*0.27} 0.28u {vddd*0.28} 0.29u {vddd*0.29} 0.3u {vddd*0.3}
+ 0.31u {vddd*0.31} 0.32u {vddd*0.32} 0.33u {vddd*0.33} 0.34u {vddd*0.34} 0.35u {vddd*0.35}
+ 0.36u {vddd*0.36} 0.37u {vddd*0.37} 0.38u {vddd*0.38} 0.39u {vddd*0.39} 0.4u {vddd*0.4}
+ 0.41u {vddd*0.41} 0.42u {vddd*0.42} 0.43u {vddd*0.43} 0.44u {vddd*0.44} 0.45u {vddd*0.45}
+ 0.46u {vddd*0.46} 0.47u {vddd*0.47} 0.48u {vddd*0.48} 0.49u {vddd*0.49} 0.5u {vddd*0.5}
+ 0.51u {vddd*0.51} 0.52u {vddd*0.52} 0.53u {vddd*0.53} 0.54u {vddd*0.54} 0.55u {vddd*0.55}
+ 0.56u {vddd*0.56} 0.57u {vddd*0.57} 0.58u {vddd*0.58} 0.59u {vddd*0.59} 0.6u {vddd*0.6}
+ 0.61u {vddd*0.61} 0.62u {vddd*0.62} 0.63u {vddd*0.63} 0.64u {vddd*0.64} 0.65u {vddd*0.65}
+ 0.66u {vddd*0.66} 0.67u {vddd*0.67} 0.68u {vddd*0.68} 0.69u {vddd*0.69} 0.7u {vddd*0.7}
+ 0.71u {vddd*0.71} 0.72u {vddd*0.72} 0.73u {vddd*0.73} 0.74u {vddd*0.74} 0.75u {vddd*0.75}
+ 0.76u {vddd*0.76} 0.77u {vddd*0.77} 0.78u {vddd*0.78} 0.79u {vddd*0.79} 0.8u {vddd*0.8}
+ 0.81u {vddd*0.81} 0.82u {vddd*0.82} 0.83u {vddd*0.83} 0.84u {vddd*0.84} 0.85u {vddd*0.85}
+ 0.86u {vddd*0.86} 0.87u {vddd*0.87} 0.88u {vddd*0.88} 0.89u {vddd*0.89} 0.9u {vddd*0.9}
+ 0.91u {vddd*0.91} 0.92u {vddd*0.92} 0.93u {vddd*0.93} 0.94u {vddd*0.94} 0.95u {vddd*0.95}
+ 0.96u {vddd*0.96} 0.97u {vddd*0.97} 0.98u {vddd*0.98} 0.99u {vddd*0.99} 1u {vddd*1})
rddd vddd_source vddd 2

* BENCH PINS
* pd falls at pd_time and rises again at sleep_time; rst_n is released before pd
vclk clk_source 0 pulse(0 {vddd} 1.25u 2n 2n 1.248u 2.5u)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 2u 0 2.002u {vddd})
rrst rst_source rst_n 1k
vpd pd_source 0 pwl(0 0 1u {vddd} {pd_time} {vddd} {pd_time + 2n} 0 {sleep_time} 0 {sleep_time + 2n} {vddd})
rpd pd_source pd 1k
vtrim trim_source 0 0

* pd is buffered to the analog straight from the pin, in both polarities
xbpd pd_analog pd vddd 0 sg13g2_buf_1
xipd pd_analog_b pd vddd 0 sg13g2_inv_1

* SEQUENCER
.model sequencer d_cosim simulation="$ROOT/build/cosim/rt_sequencer_cosim.so"
.model to_logic adc_bridge in_low={vddd / 2} in_high={vddd / 2}
.model to_rail dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n
.model to_unit dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n
* vlnggen puts the 16-bit result before the 22 lines, and each port stays within the 32 bits that its shim reads.
abridge_in [clk rst_n pd cmp trim_source] [d_clk d_rst_n d_pd d_cmp d_zero] to_logic
aseq [d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_cmp d_pd d_rst_n d_clk]
+ [d_valid d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_int_reset_b d_int_reset d_bs_b d_bs d_order_b d_order d_swap_b d_swap
+ d_dir5_b d_dir4_b d_dir3_b d_dir2_b d_dir1_b d_dir0_b d_dir5 d_dir4 d_dir3 d_dir2 d_dir1 d_dir0 d_ph_b d_ph] sequencer
abridge_out [d_ph d_ph_b d_dir0 d_dir1 d_dir2 d_dir3 d_dir4 d_dir5 d_dir0_b d_dir1_b d_dir2_b d_dir3_b d_dir4_b d_dir5_b
+ d_swap d_swap_b d_order d_order_b d_bs d_bs_b d_int_reset d_int_reset_b]
+ [ph_q ph_bq dir0_q dir1_q dir2_q dir3_q dir4_q dir5_q dir0_bq dir1_bq dir2_bq dir3_bq dir4_bq dir5_bq
+ swap_q swap_bq order_q order_bq bs_q bs_bq int_reset_q int_reset_bq] to_rail
abridge_count [d_valid d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [valid c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_unit

* output drivers of the sequencer
* Each line and its complement leave through an inverter from the other polarity, as from a flop's Q and QN.
xiph ph ph_bq vddd 0 sg13g2_inv_1
xiphb ph_b ph_q vddd 0 sg13g2_inv_1
xid0 dir0 dir0_bq vddd 0 sg13g2_inv_1
xid1 dir1 dir1_bq vddd 0 sg13g2_inv_1
xid2 dir2 dir2_bq vddd 0 sg13g2_inv_1
xid3 dir3 dir3_bq vddd 0 sg13g2_inv_1
xid4 dir4 dir4_bq vddd 0 sg13g2_inv_1
xid5 dir5 dir5_bq vddd 0 sg13g2_inv_1
xid0b dir0_b dir0_q vddd 0 sg13g2_inv_1
xid1b dir1_b dir1_q vddd 0 sg13g2_inv_1
xid2b dir2_b dir2_q vddd 0 sg13g2_inv_1
xid3b dir3_b dir3_q vddd 0 sg13g2_inv_1
xid4b dir4_b dir4_q vddd 0 sg13g2_inv_1
xid5b dir5_b dir5_q vddd 0 sg13g2_inv_1
xiswap swap swap_bq vddd 0 sg13g2_inv_1
xiswapb swap_b swap_q vddd 0 sg13g2_inv_1
xiord order order_bq vddd 0 sg13g2_inv_1
xiordb order_b order_q vddd 0 sg13g2_inv_1
xibs bs bs_bq vddd 0 sg13g2_inv_1
xibsb bs_b bs_q vddd 0 sg13g2_inv_1
xirst int_reset int_reset_bq vddd 0 sg13g2_inv_1
xirstb int_reset_b int_reset_q vddd 0 sg13g2_inv_1

* ANALOG
xdut vdda vddd 0 pd_analog pd_analog_b ph ph_b dir0 dir1 dir2 dir3 dir4 dir5 dir0_b dir1_b dir2_b dir3_b dir4_b dir5_b
+ swap swap_b order order_b bs bs_b int_reset int_reset_b cmp rt_analog
* the comparator output drives the sequencer's input register
xcmpload cmp_buffered cmp vddd 0 sg13g2_buf_1
