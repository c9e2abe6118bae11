current_design elaramp_diff

set period 1000.0
set edge 2.0
set code_delay 500.0
set output_budget 100.0
set output_load 0.005

create_clock -name clk -period $period [get_ports clk]
set_clock_transition $edge [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_input_transition $edge [all_inputs]
set_load $output_load [all_outputs]

# 5% on every cell and net, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# code changes at the falling edge, half a clock before the rising edge that takes it
set_input_delay {*}$outside -max $code_delay [get_ports {code[*]}]
set_input_delay {*}$outside -min $code_delay [get_ports {code[*]}]

set_output_delay {*}$outside -max $output_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asserted at any time and released through the two-stage synchroniser, so
# the port is not timed to the synchroniser's own resets. Its second stage keeps
# recovery and removal checks at every other register.
set_input_delay {*}$outside -max $code_delay [get_ports rst_n]
set_input_delay {*}$outside -min $code_delay [get_ports rst_n]
set_false_path -from [get_ports rst_n] -to [get_pins {sync*/RESET_B}]
