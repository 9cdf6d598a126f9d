namespace eval cimeta {
  variable mux_cell cimeta_mux2_1
  variable data_pins {A0 A1}
}

# The output of cimeta_mux2_1 is not restored. While one of its transmission gates conducts, the cell
# that drives A0 or A1 also charges everything on X, and Liberty holds neither that load nor that cell:
# A0 and A1 carry only their own capacitance, and S to X is characterised from ideal sources on A0 and
# A1. cimeta_mux_passed_load therefore changes max analysis only, in two ways.
# - It adds the load on X (its pins, its wire and any set_load) to every net that drives a data input.
#   A mux that feeds another mux's data input passes on the load that it received as well.
# - It gives each S to X arc the delay that OpenSTA computes plus the time that the drivers of the data
#   inputs need to deliver the charge of X. That time is the rise in the arrival at the data input when
#   the load on X and the data input's own capacitance, which holds X's diffusion while the gate conducts,
#   are added to its net and to the nets in front of any mux that drives it, the largest over the scenes.
# Min analysis keeps Liberty's figures and each net's own wire capacitance: a data path then comes out
# faster than silicon, but a path through S can come out slower, because each S to X entry holds the
# slower of the two data states for its edge of X.
#
# Run it once, after the last change to the netlist, its loads, input transitions and parasitics, and
# before any timing report, because the S to X delays are fixed values from that moment. set_load on a
# net replaces the net's wire capacitance, and OpenSTA 3.1 then drops an annotated parasitic network for
# that total, so the procedure keeps what the net had and adds to it. A second call would add the load again.
#
# It returns a {load net max_pF} entry for each load it adds and a {select mux rise_ns fall_ns} entry with
# the time added to each mux's S to X arcs.
proc cimeta_mux_passed_load {} {
  array unset ::cimeta::passed
  array unset ::cimeta::wire_min
  set muxes [get_cells -hierarchical -quiet -filter "ref_name == $::cimeta::mux_cell"]
  if {$muxes eq {}} {
    return {}
  }

  # sta 3.1 crashed in get_property arrival before its first search when case analysis was set
  find_timing_paths -path_delay max -group_path_count 1

  set added {}
  foreach mux $muxes {
    lappend added {*}[cimeta::pass_back $mux {}]
  }

  # SELECT ARCS
  # Every increment is measured before any arc is fixed, because a fixed arc no longer follows its load.
  set increments {}
  foreach mux $muxes {
    set increment [cimeta::select_increment $mux]
    if {$increment ne ""} {
      lappend increments $mux $increment
    }
  }
  foreach {mux increment} $increments {
    cimeta::assign_select $mux $increment
    lappend added [list select [get_full_name $mux] {*}[lmap value $increment {sta::time_sta_ui $value}]]
  }
  return $added
}

proc cimeta::pin_net {instance port} {
  foreach pin [get_pins -quiet -of_objects $instance] {
    if {[get_property $pin lib_pin_name] eq $port} {
      set net [$pin net]
      return [expr {$net eq "NULL" ? "" : $net}]
    }
  }
  return ""
}

proc cimeta::instance_pin {instance port} {
  foreach pin [get_pins -quiet -of_objects $instance] {
    if {[get_property $pin lib_pin_name] eq $port} {
      return $pin
    }
  }
  error "cimeta_mux_passed_load: [get_full_name $instance] has no pin $port"
}

# extreme over the scenes, in the user's capacitance unit
proc cimeta::net_load {net kind min_max} {
  set found ""
  foreach scene [sta::scenes] {
    set value [$net $kind $scene $min_max]
    if {$found eq "" || ($min_max eq "max" ? $value > $found : $value < $found)} {
      set found $value
    }
  }
  return [sta::capacitance_sta_ui $found]
}

proc cimeta::data_nets {mux} {
  variable data_pins
  set nets {}
  foreach port $data_pins {
    set net [pin_net $mux $port]
    if {$net ne "" && $net ni $nets} {
      lappend nets $net
    }
  }
  return $nets
}

proc cimeta::pass_back {mux visiting} {
  variable passed
  variable wire_min
  variable mux_cell
  variable data_pins
  set name [get_full_name $mux]
  if {[info exists passed($name)]} {
    return {}
  }
  if {$name in $visiting} {
    error "cimeta_mux_passed_load: the muxes [join [concat $visiting $name] { -> }] form a loop through their data inputs"
  }
  set added {}

  # MUXES FED BY X FIRST
  set x_net [pin_net $mux X]
  if {$x_net ne ""} {
    foreach pin [get_pins -quiet -of_objects $x_net] {
      set instance [$pin instance]
      if {$instance ne "NULL" && [$pin is_load]
          && [get_property $instance ref_name] eq $mux_cell
          && [get_property $pin lib_pin_name] in $data_pins} {
        lappend added {*}[pass_back $instance [concat $visiting $name]]
      }
    }
  }

  # LOAD ON X
  if {$x_net eq ""} {
    set passed($name) 1
    return $added
  }
  set load [net_load $x_net capacitance max]

  # DRIVING NETS
  # A net on both data inputs is charged through one gate at a time, so it takes the load once.
  # set_load -max drops a parasitic network for min analysis too, so min gets the wire capacitance back.
  foreach net [data_nets $mux] {
    set key [get_full_name $net]
    if {![info exists wire_min($key)]} {
      set wire_min($key) [net_load $net wire_capacitance min]
    }
    set_load -max [expr {[net_load $net wire_capacitance max] + $load}] $net
    set_load -min $wire_min($key) $net
    lappend added [list load $key $load]
  }
  set passed($name) 1
  return $added
}

# A net and, through every mux whose X drives it, the nets on that mux's data inputs.
proc cimeta::charged_nets {net visiting} {
  variable mux_cell
  variable data_pins
  set nets [list $net]
  foreach pin [get_pins -quiet -of_objects $net] {
    set instance [$pin instance]
    if {$instance ne "NULL" && [$pin is_driver] && [get_property $instance ref_name] eq $mux_cell
        && [get_property $pin lib_pin_name] eq "X" && [get_full_name $instance] ni $visiting} {
      foreach upstream [data_nets $instance] {
        foreach found [charged_nets $upstream [concat $visiting [get_full_name $instance]]] {
          if {$found ni $nets} {
            lappend nets $found
          }
        }
      }
    }
  }
  return $nets
}

proc cimeta::arrival {pin edge} {
  set value [get_property $pin arrival_max_$edge]
  if {![string is double -strict $value] || [string match -nocase *inf* $value]} {
    error "cimeta_mux_passed_load: [get_full_name $pin] has no max $edge arrival ($value), so the drive of its net cannot be measured"
  }
  return $value
}

# {rise fall} in seconds that the drivers of the data inputs add to S to X, or "" for a mux whose X or S is open.
proc cimeta::select_increment {mux} {
  variable data_pins
  if {[pin_net $mux X] eq "" || [pin_net $mux S] eq ""} {
    return ""
  }
  set charge [net_load [pin_net $mux X] capacitance max]
  set increment {0.0 0.0}
  foreach port $data_pins {
    set net [pin_net $mux $port]
    if {$net eq ""} {
      continue
    }
    set pin [instance_pin $mux $port]
    set own 0.0
    foreach scene [sta::scenes] {
      set own [expr {max($own, [sta::capacitance_sta_ui [[$pin liberty_port] capacitance [sta::find_scene $scene] max]])}]
    }
    set before [list [arrival $pin rise] [arrival $pin fall]]

    # PROBE
    set nets [charged_nets $net {}]
    set loads {}
    foreach one $nets {
      set value [net_load $one wire_capacitance max]
      lappend loads $value
      set_load -max [expr {$value + $charge + $own}] $one
    }
    set after [list [arrival $pin rise] [arrival $pin fall]]
    foreach one $nets value $loads {
      set_load -max $value $one
    }

    set increment [lmap old $increment first $before second $after {
      expr {max($old, [sta::time_ui_sta [expr {$second - $first}]])}
    }]
  }
  return $increment
}

proc cimeta::assign_select {mux increment} {
  set from [instance_pin $mux S]
  set to [instance_pin $mux X]
  foreach scene [sta::scenes] {
    set worst [dict create rise 0.0 fall 0.0]
    foreach edge [get_timing_edges -from $from -to $to] {
      foreach arc [$edge timing_arcs] {
        set delay [$edge arc_delay $arc [sta::find_scene $scene] max]
        dict set worst [$arc to_edge_name] [expr {max([dict get $worst [$arc to_edge_name]], $delay)}]
      }
    }
    foreach edge {rise fall} added $increment {
      set_assigned_delay -cell -max -$edge -scene $scene -from $from -to $to \
        [sta::time_sta_ui [expr {[dict get $worst $edge] + $added}]]
    }
  }
}
