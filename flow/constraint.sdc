# the flow reads the period from this line, so it stays a literal
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set synchronous_inputs [get_ports {sel[*] gain[*] start}]
set asynchronous_inputs [get_ports {rst_n pd}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -clock clk -max 100 $synchronous_inputs
set_input_delay -clock clk -min 0 $synchronous_inputs
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# rst_n and pd are asynchronous and may release at any edge (see the sequence registers in the
# RTL).  They keep only a bound on their way to the registers and to bias_pd, and the zero
# input delay just gives them a clock, so that check_setup stays clean.
set_input_delay -clock clk 0 $asynchronous_inputs
set_max_delay 200 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
