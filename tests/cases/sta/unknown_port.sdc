# -----------------------------------------------------------------------------
# unknown_port.sdc: load on a port the design lacks
# -----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.150 [all_inputs]
set_load 0.010 [get_ports q9]
