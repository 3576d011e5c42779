* rt_sequencer through d_cosim alone, comparator held at cmpv
.param cmpv=1
vclk clk 0 pulse(0 1.2 1.25u 2n 2n 1.248u 2.5u)
vrst rst_n 0 pwl(0 0 2u 0 2.002u 1.2)
vpd pd 0 pwl(0 1.2 5u 1.2 5.002u 0)
vcmp cmp 0 {1.2 * cmpv}
vtrim trim_source 0 0
.model sequencer d_cosim simulation="$ROOT/build/cosim/rt_sequencer_cosim.so"
.model to_logic adc_bridge in_low=0.6 in_high=0.6
.model to_unit dac_bridge out_low=0 out_high=1
abridge_in [clk rst_n pd cmp trim_source] [d_clk d_rst_n d_pd d_cmp d_zero] to_logic
aseq [d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_cmp d_pd d_rst_n d_clk]
+ [d_valid d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_int_reset_b d_int_reset d_bs_b d_bs d_order_b d_order d_swap_b d_swap
+ d_dir5_b d_dir4_b d_dir3_b d_dir2_b d_dir1_b d_dir0_b d_dir5 d_dir4 d_dir3 d_dir2 d_dir1 d_dir0 d_ph_b d_ph] sequencer
abridge_out [d_valid d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ph d_ph_b]
+ [valid c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ph ph_b] to_unit
.control
set num_threads=1
tran 100n 2440u
meas tran valid_fall when v(valid)=0.5 fall=1
let count = 0
let k = 0
while k lt 15
  meas tran bit find v(c{$&k}) when v(valid)=0.5 fall=1
  let count = count + bit * 2^k
  let k = k + 1
end
let valid_fall_us = valid_fall * 1e6
echo "valid_fall_us = $&valid_fall_us"
echo "count = $&count"
.endc
.end
