# Capture timing and power of the routed logic at one corner, read by benches/flow.py

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set output $::env(FLOW_OUTPUT)

foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
sta::find_timing

proc ps {seconds} {
  return [format "%.1f" [expr {$seconds * 1e12}]]
}

# Arrivals of one side (min or max) at a pin, each as {clock edge seconds}
proc arrivals {pin transition side} {
  set found {}
  set paths [[lindex [$pin vertices] 0] path_iterator $transition $side]
  while {[$paths has_next]} {
    set path [$paths next]
    if {![regexp {^\S+ \S+ [v^](?:min|max) (\S+) ([v^])} [$path tag] -> clock mark]} {
      error "unreadable tag at [get_full_name $pin]: [$path tag]"
    }
    lappend found [list $clock [expr {$mark eq "^" ? "rise" : "fall"}] [$path arrival]]
  }
  $paths finish
  return $found
}

proc clock_time {clock edge} {
  return [[sta::find_clock $clock] time $edge]
}

# Latest or earliest arrival at a pin from a clock's edges, less the edge's own time
proc latency {pin side clock transitions} {
  set values {}
  foreach transition $transitions {
    foreach arrival [arrivals $pin $transition $side] {
      lassign $arrival name edge time
      if {$name ne $clock} continue
      lappend values [expr {$time - [clock_time $name $edge]}]
    }
  }
  if {$values eq {}} {
    error "no arrival at [get_full_name $pin]"
  }
  return [tcl::mathfunc::$side {*}$values]
}

# Data delay into a pin from its path's startpoint, over rise and fall
proc data_delay {pin side} {
  set ends [find_timing_paths -to $pin -unconstrained -path_delay $side \
              -group_path_count 8 -endpoint_path_count 8]
  set values {}
  foreach end $ends {
    set path [$end path]
    lappend values [expr {[$path arrival] - [[$path start_path] arrival]}]
  }
  if {$values eq {}} {
    error "no data path into [get_full_name $pin]"
  }
  return [tcl::mathfunc::$side {*}$values]
}

set report [open $output w]
puts $report "corner $corner"

if {$corner ne "typ"} {
  # Capture registers
  # These are the registers on each strobe whose data comes from the counter or from p. The
  # flags tied high (stopped, p_taken, counter_taken) have no launch point and are left out.
  set counter_clock_pins [lmap pin [all_registers -clock pclk -clock_pins] {get_full_name $pin}]
  set launches {}
  foreach clock {sample0 sample1 sample2} {
    foreach data [all_registers -clock $clock -data_pins] {
      if {[get_property $data lib_pin_name] ne "D"} continue
      set starts [get_fanin -to $data -startpoints_only -flat]
      if {[llength $starts] != 1} continue
      set start [lindex $starts 0]
      set register [get_full_name [$data instance]]
      set clock_pin [get_pins -of_objects [$data instance] -filter "lib_pin_name == CLK"]

      if {[get_full_name $start] eq "p"} {
        set launch p
      } elseif {[get_full_name $start] in $counter_clock_pins} {
        set launch [get_full_name [$start instance]]
        dict set launches $launch \
          [get_pins -of_objects [$start instance] -filter "lib_pin_name == Q"]
      } else {
        continue
      }

      puts $report [format "capture %s %s insertion %s %s" $clock $register \
        [ps [latency $clock_pin max $clock rise]] [ps [latency $clock_pin min $clock rise]]]
      puts $report [format "data %s %s from %s %s %s" $clock $register $launch \
        [ps [data_delay $data max]] [ps [data_delay $data min]]]
    }
  }

  # Counter clock insertion, and with clock to output added
  # The counter is clocked by pclk's fall through an inverter, so its clock pins rise.
  dict for {launch pin} $launches {
    set clock_pin [get_pins -of_objects [$pin instance] -filter "lib_pin_name == CLK"]
    puts $report [format "clock %s %s %s" $launch \
      [ps [latency $clock_pin max pclk rise]] [ps [latency $clock_pin min pclk rise]]]
    puts $report [format "counter %s %s %s" $launch \
      [ps [latency $pin max pclk {rise fall}]] [ps [latency $pin min pclk {rise fall}]]]
  }
} else {
  # Activity of one full-range conversion of 16 ns
  # A clock's activity follows its period, so each clock is given the period that puts its edges
  # of one conversion evenly into 16 ns: pclk 16 cycles, rclk 4 cycles of the readout, and one
  # edge on each strobe and on rst_n.
  foreach {clock period} {pclk 1.0 rclk 4.0 sample0 32.0 sample1 32.0 sample2 32.0 rst_n 32.0} {
    create_clock -name $clock -period $period [get_ports $clock]
  }
  set_propagated_clock [all_clocks]

  # Densities in toggles per ns. p toggles twice per pclk cycle, and every fine bit at most once.
  set once [expr {1.0 / 16}]
  set_power_activity -input_ports [get_ports p] -density 2.0 -duty 0.5
  set_power_activity -input_ports [get_ports fine*] -density $once -duty 0.5
  set_power_activity -input_ports [get_ports por_n] -density 0.0 -duty 1.0

  # Every register toggles at most once in a conversion, but for the counter. Its low Gray bits
  # change 8 times each, its high bits twice, the flag once per low cycle (4 times) and the
  # overflow bit and range_end once at most.
  set counter_densities {low 0.5 high 0.125 flag 0.25 overflow 0.0625 range_end 0.0625}
  set counter_pins [all_registers -clock pclk -output_pins]
  set found {}
  foreach pin [all_registers -output_pins] {
    set density $once
    if {$pin in $counter_pins} {
      if {![regexp {^([a-z_]+)(\[\d\])?\$} [get_full_name [$pin instance]] -> name]
          || ![dict exists $counter_densities $name]} {
        error "unknown counter register [get_full_name [$pin instance]]"
      }
      set density [dict get $counter_densities $name]
      dict lappend found $name $pin
    }
    set_power_activity -pins $pin -density $density -duty 0.5
  }
  foreach {name count} {low 2 high 2 flag 1 overflow 1 range_end 1} {
    if {![dict exists $found $name] || [llength [dict get $found $name]] != $count} {
      error "expected $count counter register outputs named $name"
    }
  }

  puts $report "report_power"
}

close $report
if {$corner eq "typ"} {
  report_power >> $output
}
