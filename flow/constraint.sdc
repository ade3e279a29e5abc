# scrib_seq at 100 MHz

current_design scrib_seq

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# propagated clock once the tree is built
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en}]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# EN is asynchronous and reaches only the flops' clears and the clock gate's enable. Its rise
# passes the synchroniser (en_meta, then the low count bit) and the gate's latch, so no path from
# it is timed.
set_input_delay 0 -clock clk [get_ports en]
set_false_path -from [get_ports en]

# a fifth of the period for the wiring to the bias, clock generator and core
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]
