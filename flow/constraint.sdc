source /opt/signoff/sdc.tcl

set period 50.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 $outputs

# port budgets
# edge comes from the comparator, asynchronous to clk, and enters a
# two-stage synchroniser. Its budget only bounds the wire to the first stage.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
