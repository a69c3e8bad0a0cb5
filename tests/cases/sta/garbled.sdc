# -----------------------------------------------------------------------------
# garbled.sdc: clock without a period value
# -----------------------------------------------------------------------------

create_clock -name clk -period [get_ports clk]
set_propagated_clock [all_clocks]
