current_design sequencer

set period 10.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports as on the datasheet, from the clk pin: 2 ns setup and 0 ns hold on the inputs,
# rst_n released 1 to 8 ns after an edge, outputs loaded with 20 fF and used 2 ns before the next edge
set inputs [list [get_ports test] [get_ports {row_sel_in[*]}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -clock clk -max [expr {$period - 2.0}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_input_delay -clock clk -max [expr {$period - 2.0}] [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
