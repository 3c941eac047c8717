# Sequencer timing constraints
current_design sequencer

set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the clock once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Ports: driven and loaded like the kit buffers beside the macro
set inputs [list [get_ports rst_n] [get_ports line_start]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]
set_input_delay -clock clk -max [expr 0.2 * $clk_period] $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate every cell and net by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
