# ------------------------------------------------------------------------------
# controller.sdc  timing constraints of the channel controller
# ------------------------------------------------------------------------------
current_design controller

# ------------------------------------------------------------------------------
# clock
# ------------------------------------------------------------------------------
set clk_period 10000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ------------------------------------------------------------------------------
# derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# drivers and loads
# ------------------------------------------------------------------------------
set inputs [list [get_ports rst_n] [get_ports cmp] [get_ports above] [get_ports below]]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# port budgets
# ------------------------------------------------------------------------------
# cmp, above and below move in answer to codes launched on the rising edge and
# are sampled on the falling edge, so the budget here covers only the wiring
# inside the block.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
