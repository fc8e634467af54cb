# Final timing of puf_ctrl at the slow and fast Liberty corners

foreach name {RESULTS_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES} {
  if {![info exists ::env($name)]} {
    error "timing.tcl: $name is not set"
  }
}
set results $::env(RESULTS_DIR)
foreach file [list $results/6_final.odb $results/6_final.spef $::env(SDC_FILE)] {
  if {![file exists $file]} {
    error "timing.tcl: missing $file"
  }
}

# Design, corners and parasitics
read_db $results/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_spef $results/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

proc ns {seconds} {
  return [sta::format_time $seconds 4]
}

# Worst slack over every path group at one corner
proc worst_slack {corner min_max} {
  set ends [find_timing_paths -corner $corner -path_delay $min_max \
              -group_path_count 1 -sort_by_slack]
  if {[llength $ends] == 0} {
    error "timing.tcl: no $min_max path at corner $corner"
  }
  return [ns [[lindex $ends 0] slack]]
}

# Register pairs from one clock to the other, traced through the gates of the
# netlist so that no exception hides them
proc fanout_registers {cell} {
  set queue [list [sta::sta_to_db_inst $cell]]
  set seen {}
  set found {}
  while {[llength $queue] > 0} {
    set queue [lassign $queue inst]
    foreach output [$inst getITerms] {
      if {[$output getIoType] ne "OUTPUT" || [$output getNet] eq "NULL"} {
        continue
      }
      foreach input [[$output getNet] getITerms] {
        if {[$input getIoType] ne "INPUT"} {
          continue
        }
        set sink [$input getInst]
        set key [list [$sink getName] [[$input getMTerm] getName]]
        if {$key in $seen} {
          continue
        }
        lappend seen $key
        if {[[$sink getMaster] isSequential]} {
          lappend found $key
        } else {
          lappend queue $sink
        }
      }
    }
  }
  return $found
}

proc crossings {from to} {
  set targets [lmap cell [all_registers -clock $to] {[sta::sta_to_db_inst $cell] getName}]
  set pairs {}
  foreach cell [all_registers -clock $from] {
    foreach pin [fanout_registers $cell] {
      lassign $pin target mterm
      if {$target in $targets} {
        lappend pairs "[get_full_name $cell] to $target/$mterm"
      }
    }
  }
  return [lsort -unique $pairs]
}

# Unclocked registers, unconstrained endpoints and the like
if {![check_setup -verbose]} {
  error "timing.tcl: check_setup is not clean"
}

foreach corner {slow fast} {
  puts "slack setup $corner = [worst_slack $corner max]"
  puts "slack hold $corner = [worst_slack $corner min]"
}

foreach pair {{osc clk} {clk osc}} {
  foreach line [crossings {*}$pair] {
    puts "crossing [join $pair { to }]: $line"
  }
}

# Derate as applied
# The worst clk register path at each corner is timed again without the derate,
# and the ratio of its arrivals gives the derate that the slacks above carry.
set clk_regs [all_registers -clock clk]
set clk_names [lmap cell $clk_regs {get_full_name $cell}]
set measured {}
foreach corner {slow fast} {
  foreach min_max {max min} {
    set ends [find_timing_paths -corner $corner -path_delay $min_max \
                -from $clk_regs -to $clk_regs -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
      error "timing.tcl: no clk register path at corner $corner"
    }
    set end [lindex $ends 0]
    # the path's pins run back from the endpoint through the clock tree
    set start ""
    foreach pin [lrange [[$end path] pins] 1 end] {
      set cell [get_cells -quiet -of_objects $pin]
      if {$cell ne "" && [get_full_name $cell] in $clk_names} {
        set start $cell
        break
      }
    }
    if {$start eq ""} {
      error "timing.tcl: no clk register starts the worst $min_max path at $corner"
    }
    lappend measured [list $corner $min_max $start [$end pin] [$end data_arrival_time]]
  }
}

unset_timing_derate
foreach entry $measured {
  lassign $entry corner min_max start pin derated
  set end [lindex [find_timing_paths -corner $corner -path_delay $min_max \
                     -from $start -to $pin] 0]
  if {$end eq ""} {
    error "timing.tcl: the $min_max path at $corner is gone without the derate"
  }
  set side [expr {$min_max eq "max" ? "late" : "early"}]
  puts [format "derate %s %s = %.4f" $side $corner [expr {$derated / [$end data_arrival_time]}]]
}
