# ==========================================================================
#  constraint.sdc -- timing constraints of heron_logic at 4 MHz
# ==========================================================================

current_design heron_logic

# --------------------------------------------------------------------------
#  Clock
# --------------------------------------------------------------------------

set clk_period 250.0
set io_delay   [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# --------------------------------------------------------------------------
#  Port groups
# --------------------------------------------------------------------------

set async_inputs  [get_ports {flip_up flip_down range_hi}]
set reset_input   [get_ports rst_n]
set frame_inputs  [get_ports {frame_cycles[*]}]
set data_outputs  [all_outputs]

# --------------------------------------------------------------------------
#  Drive and load
# --------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.010 $data_outputs

# --------------------------------------------------------------------------
#  Asynchronous inputs
# --------------------------------------------------------------------------
# The toggles and the range come from the analog macro with no relation to
# clk and enter two-flop synchronisers. The input delay only bounds the wire
# to the first stage, and their hold check is cut because no hold relation
# to clk exists.

set_input_delay -clock clk -max $io_delay $async_inputs
set_input_delay -clock clk -min 0.0       $async_inputs
set_false_path -hold -from $async_inputs

# --------------------------------------------------------------------------
#  Reset
# --------------------------------------------------------------------------
# rst_n asserts at any time, but its release is timed like a synchronous
# input (recovery and removal) so that every register leaves reset in the
# same cycle. Its source must therefore release it on a clk edge.

set_input_delay -clock clk -max $io_delay $reset_input
set_input_delay -clock clk -min 0.0       $reset_input

# --------------------------------------------------------------------------
#  Frame length
# --------------------------------------------------------------------------
# frame_cycles is static while the logic runs, but it is timed as an
# ordinary input rather than cut, because the margin at 4 MHz is ample.

set_input_delay -clock clk -max $io_delay $frame_inputs
set_input_delay -clock clk -min 0.0       $frame_inputs

# --------------------------------------------------------------------------
#  Outputs
# --------------------------------------------------------------------------

set_output_delay -clock clk -max $io_delay $data_outputs
set_output_delay -clock clk -min 0.0       $data_outputs
