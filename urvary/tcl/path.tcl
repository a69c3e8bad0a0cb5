# -----------------------------------------------------------------------------
# path.tcl: POCV arrival of one path, max or min, and its SPICE export
# -----------------------------------------------------------------------------

# Settings come from URVARY_* environment variables because sta takes no
# script arguments. URVARY_DELAY is max (late arrival) or min (early arrival).
# URVARY_EXPORT is optional; without it nothing is written, and the export is
# always of the max path.
proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "urvary: environment variable $name is not set"
    exit 2
  }
  return $::env($name)
}

proc run {} {
  # The mode must be set before the first timing update; set later, sta 3.1.0
  # reports without sigma and then aborts.
  sta::set_pocv_mode [setting URVARY_MODE]
  sta::set_pocv_quantile [setting URVARY_QUANTILE]
  puts "urvary pocv [sta::pocv_mode] [sta::pocv_quantile]"

  # design
  foreach liberty [setting URVARY_LIBERTY] {
    read_liberty $liberty
  }
  read_verilog [setting URVARY_NETLIST]
  link_design [setting URVARY_TOP]
  read_sdc [setting URVARY_SDC]

  # output port loads, which write_path_spice leaves out of its deck
  foreach net [get_nets *] {
    foreach pin [sta::net_load_pins $net] {
      if {[$pin is_top_level_port]} {
        set port [get_ports [get_full_name $pin]]
        puts "urvary port_load [get_full_name $net] [get_full_name $port]\
          [sta::port_ext_pin_cap $port max] [sta::port_ext_wire_cap $port max]"
      }
    }
  }

  # the one path
  set path_args [setting URVARY_PATH]
  set delay [setting URVARY_DELAY]
  if {$delay ne "max" && $delay ne "min"} {
    error "URVARY_DELAY is $delay, not max or min"
  }
  set path_ends [find_timing_paths {*}$path_args -path_delay $delay]
  puts "urvary paths [llength $path_ends]"
  puts "urvary report"
  report_checks {*}$path_args -path_delay $delay -format full_clock_expanded \
    -fields {variation slew} -digits 6
  puts "urvary report end"

  # export
  if {[info exists ::env(URVARY_EXPORT)] && $::env(URVARY_EXPORT) ne ""} {
    write_path_spice -path_args [concat $path_args -path_delay max] \
      -spice_file $::env(URVARY_EXPORT) \
      -lib_subckt_file [setting URVARY_SUBCKT] \
      -model_file [setting URVARY_MODEL] \
      -power [setting URVARY_POWER] -ground [setting URVARY_GROUND] \
      -simulator ngspice
    puts "urvary export $::env(URVARY_EXPORT)"
  }
  puts "urvary end"
}

if {[catch run message]} {
  puts stderr "urvary: $message"
  exit 1
}
