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
* both supplies ramp up from 0 V, so the run starts from a real power-up and needs no operating point
vdda vdda_source 0 pwl(0 0 2u {vdd})
rdda vdda_source vdda 2
vddd vddd_source 0 pwl(0 0 1u {vddd})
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

* pd is buffered to the analog straight from the pin
xbpd pd_analog pd vddd 0 sg13g2_buf_1

* SEQUENCER
.model sequencer d_cosim simulation="$ROOT/build/cosim/rt_sequencer_cosim.so"
.model to_logic adc_bridge in_low={vddd / 2} in_high={vddd / 2}
.model to_rail dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n
.model to_unit dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n
abridge_in [clk rst_n pd cmp trim_source] [d_clk d_rst_n d_pd d_cmp d_zero] to_logic
aseq [d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_cmp d_pd d_rst_n d_clk]
+ [d_valid d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_int_reset d_bs d_order d_swap d_dir5 d_dir4 d_dir3 d_dir2 d_dir1 d_dir0 d_strobe d_ph] sequencer
abridge_out [d_ph d_strobe d_dir0 d_dir1 d_dir2 d_dir3 d_dir4 d_dir5 d_swap d_order d_bs d_int_reset]
+ [ph_q strobe_q dir0_q dir1_q dir2_q dir3_q dir4_q dir5_q swap_q order_q bs_q int_reset_q] to_rail
abridge_count [d_valid d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [valid c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_unit

* output drivers of the sequencer
xbph ph ph_q vddd 0 sg13g2_buf_2
xbstb strobe strobe_q vddd 0 sg13g2_buf_2
xbd0 dir0 dir0_q vddd 0 sg13g2_buf_2
xbd1 dir1 dir1_q vddd 0 sg13g2_buf_2
xbd2 dir2 dir2_q vddd 0 sg13g2_buf_2
xbd3 dir3 dir3_q vddd 0 sg13g2_buf_2
xbd4 dir4 dir4_q vddd 0 sg13g2_buf_2
xbd5 dir5 dir5_q vddd 0 sg13g2_buf_2
xbswap swap swap_q vddd 0 sg13g2_buf_2
xbord order order_q vddd 0 sg13g2_buf_2
xbbs bs bs_q vddd 0 sg13g2_buf_2
xbrst int_reset int_reset_q vddd 0 sg13g2_buf_2

* ANALOG
xdut vdda vddd 0 pd_analog ph strobe dir0 dir1 dir2 dir3 dir4 dir5 swap order bs int_reset cmp rt_analog
* the comparator output drives the sequencer's input register
xcmpload cmp_buffered cmp vddd 0 sg13g2_buf_1
