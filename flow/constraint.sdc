# Wake sequencer constraints, 1 MHz bench clock

current_design wake_sequencer

set clk_period 1000.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 2.0 [get_clocks clk]

# The flow reads this file again once the tree is built, and the clock must then stay
# propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Ports
set data_inputs [all_inputs -no_clocks]
set_input_transition 2.0 $data_inputs
set_load 0.02 [all_outputs]

# enable is asynchronous and meets a two-flop synchroniser. It still gets the common
# input budget, so that its first stage keeps a setup and a hold check. gain_high and
# settle_count are steady for a cycle before the wake edge samples them, and the same
# budget is kept on them rather than a false path.
set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
