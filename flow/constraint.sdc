current_design rt_sequencer

# The platform takes the synthesis target from this line, so the name clk_period must stay.
set clk_period 2500
set io_delay [expr {0.2 * $clk_period}]

# CLOCK
# Clocks are ideal until the tree is built. The post-CTS hook and the timing report set the flag.
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]    ;# 10 fF

# INPUT DELAYS
# pd and rst_n are asynchronous, and keep the ports' budget so that their paths to the preset and reset pins
# stay timed.
set_input_delay $io_delay -clock clk [get_ports {rst_n pd trim[*]}]

# The comparator is strobed on the rising edge that starts phi1 and cmp is registered on the next rising edge.
# The delay below is the comparator's own share of that slot.
set_input_delay [expr {0.4 * $clk_period}] -clock clk [get_ports cmp]

# OUTPUT DELAYS
set_output_delay $io_delay -clock clk [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
