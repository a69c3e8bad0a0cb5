# -----------------------------------------------------------------------------
# adder.sdc: clock, input slews and output loads of adder
# -----------------------------------------------------------------------------

# ------------------------------------------------------------------- clock

create_clock -name clk -period 10.0 [get_ports clk]
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------ inputs

set_input_transition 0.150 [get_ports clk]
set_input_transition 0.400 [get_ports rst_n]
set_input_transition 0.080 [get_ports a]
set_input_transition 0.200 [get_ports b]

set_input_delay 2.0 -clock clk [get_ports {rst_n a b}]

# ----------------------------------------------------------------- outputs

set_load 0.020 [get_ports q]
set_load 0.010 [get_ports carry]

set_output_delay 2.0 -clock clk [all_outputs]
