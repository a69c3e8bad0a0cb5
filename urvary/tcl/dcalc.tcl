# -----------------------------------------------------------------------------
# dcalc.tcl: input slew and load of every known arc
# -----------------------------------------------------------------------------

# Settings come from URVARY_* environment variables because sta takes no
# script arguments. URVARY_ARCS is a flat list of cell, from pin and to pin,
# URVARY_TIES one of cell and output pin of the cells without arcs.
proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "urvary: environment variable $name is not set"
    exit 2
  }
  return $::env($name)
}

proc optional {name} {
  if {![info exists ::env($name)]} {
    puts stderr "urvary: environment variable $name is not set"
    exit 2
  }
  return $::env($name)
}

# Capacitances from the sta:: calls are in farads, so each one is converted to
# the Liberty's own unit before printing.
proc user_cap {value} {
  return [sta::capacitance_sta_ui $value]
}

# A pin that sta's logic simulation holds at 0 or 1 never switches and has no
# slew. This covers a tie output carried through gates as well as a direct tie.
proc held {name} {
  set pin [sta::find_pin $name]
  if {$pin eq "NULL"} {
    return 0
  }
  return [expr {[sta::pin_sim_logic_value $pin] in {0 1}}]
}

proc report_fanout {scene net} {
  puts "urvary wire [user_cap [$net wire_capacitance $scene min]]\
    [user_cap [$net wire_capacitance $scene max]]"
  foreach pin [sta::net_connected_pins_sorted $net] {
    if {![$pin is_load]} {
      continue
    }
    if {[$pin is_top_level_port]} {
      set port [$pin port]
      puts "urvary port [get_full_name $pin]\
        [user_cap [sta::port_ext_pin_cap $port min]]\
        [user_cap [sta::port_ext_pin_cap $port max]]\
        [user_cap [sta::port_ext_wire_cap $port min]]\
        [user_cap [sta::port_ext_wire_cap $port max]]"
    } elseif {[$pin is_leaf]} {
      set cell [get_name [[$pin instance] cell]]
      puts "urvary load [get_full_name $pin] $cell [get_name [$pin port]]"
    }
  }
}

proc run {} {
  foreach liberty [setting URVARY_LIBERTY] {
    read_liberty $liberty
  }
  read_verilog [setting URVARY_NETLIST]
  link_design [setting URVARY_TOP]
  read_sdc [setting URVARY_SDC]

  # arcs by cell
  foreach {cell from to} [setting URVARY_ARCS] {
    lappend arcs($cell) $from $to
  }
  foreach {cell to} [optional URVARY_TIES] {
    lappend ties($cell) $to
  }

  set scene [sta::cmd_scene]
  puts "urvary design [setting URVARY_TOP]"

  foreach instance [sta::network_leaf_instances] {
    set cells([get_full_name $instance]) [get_name [$instance cell]]
  }

  foreach name [lsort [array names cells]] {
    set cell $cells($name)
    puts "urvary instance $name $cell"

    # tie outputs, fanout only
    if {[info exists ties($cell)]} {
      foreach to $ties($cell) {
        set net [[sta::find_pin $name/$to] net]
        if {$net ne "NULL"} {
          puts "urvary net $name/$to [get_full_name $net]"
          report_fanout $scene $net
        }
      }
    }
    if {![info exists arcs($cell)]} {
      continue
    }

    set outputs {}
    foreach {from to} $arcs($cell) {
      if {[held $name/$from] || [held $name/$to]} {
        puts "urvary constant $name $from $to"
      } else {
        puts "urvary arc $name $from $to"
        report_dcalc -digits 6 -from $name/$from -to $name/$to
      }
      if {[lsearch -exact $outputs $to] < 0} {
        lappend outputs $to
      }
    }

    # fanout of each output
    foreach to $outputs {
      set net [[sta::find_pin $name/$to] net]
      if {$net eq "NULL"} {
        puts "urvary net $name/$to unconnected"
        continue
      }
      puts "urvary net $name/$to [get_full_name $net]"
      report_fanout $scene $net
    }
  }
  puts "urvary end"
}

if {[catch run message]} {
  puts stderr "urvary: $message"
  exit 1
}
