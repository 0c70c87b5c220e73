# Sequencer constraints, 50 MHz scan clock

current_design amux_sequencer

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# Every port is driven and read by flops of the same 1.2 V domain. We leave them 4 ns of the
# period for their own clock-to-output and wiring (inputs) or wiring and setup (outputs). The
# -min input delay is a flop's shortest clock-to-output, so input paths keep a real hold check.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
