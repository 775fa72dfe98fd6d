# md_phase timing

current_design md_phase

# clock from the microcontroller, 32 times the sine frequency at its highest
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

# The microcontroller drives run and rst_n from its 1.2 V GPIO on the edge that
# also sends clk. Its clock-to-pad and the wiring take from 1 ns to 10 ns, edges
# are 1 ns as in the chain decks.
set_input_delay -max 10.0 -clock clk [get_ports {run rst_n}]
set_input_delay -min 1.0 -clock clk [get_ports {run rst_n}]
set_input_transition 1.0 [all_inputs]

# The phases and tick drive the level shifters, which capture nothing. They are
# held to 10 ns from the clock edge into 20 fF of shifter input and wire.
set_output_delay -max [expr {$clk_period - 10.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
