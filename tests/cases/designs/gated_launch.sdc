create_clock -name clk -period 0.7 [get_ports clk]
set_propagated_clock [all_clocks]
# a propagated clock takes its slew from the port, so the port repeats the
# clock transition
set_clock_transition 0.05 [all_clocks]
set_input_transition 0.05 [get_ports clk]
set_input_transition 0.1 [get_ports {enable d}]
set_input_delay 0.2 -clock clk [get_ports {enable d}]
set_output_delay 0.25 -clock clk [get_ports q]
set_load 0.002 [get_nets {gated launched n1}]
set_load 0.005 [get_ports q]
