# finstep_logic at 100 MHz
current_design finstep_logic

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]
# Read again after the tree is built (POST_CTS_TCL): the clock is then propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Microcontroller bus
# D and RST_N come from a bus clocked by CLK, valid 1 to 4 ns after its rising edge.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set bus_inputs [get_ports {D[*] RST_N}]
set_input_delay -clock clk -max 4.0 $bus_inputs
set_input_delay -clock clk -min 1.0 $bus_inputs

# Latch drivers
# The 19 latch drivers capture T and B on the falling CLK edge, so the outputs are timed against
# that edge. Max: the drivers' setup, 0.4 ns (the master captured with 0.3-0.4 ns at ss_cold).
# Min: the drivers' hold and their clock buffer, together at most 0.5 ns after the edge.
set latch_inputs [get_ports {T[*] B[*]}]
set_load 0.02 $latch_inputs
set_output_delay -clock clk -clock_fall -max 0.4 $latch_inputs
set_output_delay -clock clk -clock_fall -min -0.5 $latch_inputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
