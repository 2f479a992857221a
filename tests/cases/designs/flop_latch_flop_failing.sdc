# the latch design with an output delay that makes the path from the capture flop to q fail,
# a failing path that no node before the latch lies on
# a high phase of 0.7 ns keeps the latch open so long that the setup check at
# the flop after it, not the latch closing, limits the delay before the latch
create_clock -name clk -period 0.86 -waveform {0 0.7} [get_ports clk]
set_propagated_clock [all_clocks]
# a propagated clock takes its slew from the port, so the port repeats the
# clock transition
set_clock_transition 0.05 [all_clocks]
set_input_transition 0.05 [get_ports clk]
set_input_transition 0.1 [get_ports d]
set_input_delay 0.2 -clock clk [get_ports d]
set_output_delay 0.95 -clock clk [get_ports q]
set_load 0.002 [get_nets {launched n1 held}]
set_load 0.005 [get_ports q]
