# tune_ctrl: 20 MHz reference clock, 5 % on-chip variation
set clk_period 50
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CAL and RSTN from the SoC, the decision from the detector's latch
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]

# Code, strobes and DONE into the IP's inverters and the SoC
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]
