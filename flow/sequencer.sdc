# ==============================================================================
# sequencer.sdc     Constraints of the acquisition sequencer
# ==============================================================================

current_design sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 40.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set analog_inputs [get_ports {en supply_ok bias_ok dec}]
set control_outputs [get_ports {preset coarse fine step ready data}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $analog_inputs
set_load 0.010 $control_outputs

# The latch decides on the rising edge and dec settles within 5 ns of it,
# plus the interface buffer, so dec gets 10 ns and the registers sample it on
# the falling edge 20 ns after the decision.
set_input_delay -clock clk -max 10.0 $analog_inputs
set_input_delay -clock clk -min 0.5  $analog_inputs

# en, supply_ok and bias_ok are asynchronous to CLK. bias_ok enters the
# two-flop synchroniser, and en and supply_ok only reach the asynchronous
# clear (clear_n). A release in any phase is safe, because phase, count and
# the controls stay at their reset values until EN has passed the
# synchroniser. These inputs keep the setup and recovery bound above and have
# no hold or removal check.
set_false_path -hold -from [get_ports {en supply_ok bias_ok}]

# The controls leave on the falling edge and must reach the pump switches
# 10 ns before the next decision. DATA leaves on the rising edge.
set_output_delay -clock clk -max 10.0 $control_outputs
set_output_delay -clock clk -min 0.0  $control_outputs

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
