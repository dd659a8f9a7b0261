# Maucap sequencer: the 8 MHz master clock, the asynchronous reset, the phase outputs.
current_design sequencer

set period 125.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# the phase drivers' inputs and their wires
set_load 0.01 [all_outputs]

# rst_n is asynchronous: its release is synchronised by two flops, its assertion clears them;
# its input delay only gives it a start, its bound is the max delay
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
# its forced fall of the phases is asynchronous and no clock's: the sequencer's bench checks it
set_false_path -from [get_ports rst_n] -to [all_outputs]

# outputs to the phase drivers, within 10 ns of the clock edge
set_output_delay -clock clk -max [expr {$period - 10.0}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
