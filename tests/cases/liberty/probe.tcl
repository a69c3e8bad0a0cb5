# -----------------------------------------------------------------------------
# probe.tcl: OpenSTA run that prints sigma-aware delays and checks
# -----------------------------------------------------------------------------

# The mode is set before the first timing update. Set later, sta 3.1.0
# reported without sigma and then aborted.
if {$env(URVARY_POCV) ne "scalar"} {
  sta::set_pocv_mode $env(URVARY_POCV)
}
puts "pocv_mode [sta::pocv_mode]"
puts "pocv_quantile [sta::pocv_quantile]"

# design
read_liberty $env(URVARY_LIB)
read_verilog $env(URVARY_NETLIST)
link_design probe_top

# constraints
create_clock -name clk -period 2 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $env(URVARY_SLEW) [get_ports {clk d rst_n}]
set_input_delay 0 -clock clk [get_ports {d rst_n}]
set_load $env(URVARY_LOAD) [get_ports {q cleared_q}]
set_output_delay 0 -clock clk [get_ports {q cleared_q}]

# reports
puts "section dcalc"
report_dcalc -digits 6 -from capture/CLK -to capture/Q
puts "section dcalc check"
report_dcalc -digits 6 -from capture/CLK -to capture/D
foreach edge {rise fall} {
  foreach delay {max min} {
    puts "section q $edge $delay"
    report_checks -digits 6 -${edge}_to q -path_delay $delay
    puts "section d $edge $delay"
    report_checks -digits 6 -${edge}_to capture/D -path_delay $delay
  }
}

# The chain runs through the clear arc of cleared, and clear arcs are off by
# default. They are enabled only here because, enabled earlier, they set the
# max fall slew at launch/Q from RESET_B and move the setup check of capture/D.
set sta_preset_clear_arcs_enabled 1
foreach delay {max min} {
  puts "section chain $delay"
  report_checks -digits 6 -from driver/CLK -through cleared/RESET_B -to cleared_q -path_delay $delay
}
puts "section end"
