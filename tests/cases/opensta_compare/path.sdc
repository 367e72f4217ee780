# ----------------------------------------------------------------------
# path.sdc    Constraints of the flop-to-flop path, in ns and pF
# ----------------------------------------------------------------------

create_clock -name clk -period 5 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports {d b}]
set_output_delay 0.5 -clock clk [get_ports q]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
