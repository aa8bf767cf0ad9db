# Logic through the stock OpenROAD flow for ASAP7, then its slack at each corner and its routing markers

set corners {slow fast}
set time_keys {time_scale setup_slack hold_slack}

# timing session, run by openroad with one corner's Liberty
proc report_corner {} {
  set results $::env(FLOW_RESULTS)
  read_db $results/6_final.odb
  foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
  }
  read_sdc $results/6_final.sdc
  read_spef $results/6_final.spef
  set_propagated_clock [all_clocks]

  # An empty timing graph gives an infinite slack, which the reader refuses.
  set report [open $::env(FLOW_REPORT) w]
  puts $report "corner $::env(FLOW_CORNER)"
  puts $report "time_scale [sta::unit_scale time]"
  puts $report "setup_slack [worst_slack -max]"
  puts $report "hold_slack [worst_slack -min]"
  close $report
}

# reports to figures
proc read_corner {path corner} {
  if {![file exists $path]} {
    error "missing timing report $path"
  }
  set file [open $path]
  set lines [split [string trim [read $file]] "\n"]
  close $file
  set values [dict create]
  foreach line $lines {
    if {![regexp {^(\w+) (\S+)$} [string trim $line] -> key value]} {
      error "unreadable line in $path: $line"
    }
    dict set values $key $value
  }
  if {![dict exists $values corner] || [dict get $values corner] ne $corner} {
    error "$path is not the $corner corner's report"
  }
  foreach key $::time_keys {
    if {![dict exists $values $key]} {
      error "no $key in $path"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value] || abs($value) > 1e12} {
      error "no usable $key in $path: $value"
    }
  }
  set scale [expr {[dict get $values time_scale] / 1e-9}]
  if {$scale <= 0} {
    error "time scale in $path is not positive"
  }
  return [list [expr {[dict get $values setup_slack] * $scale}] \
            [expr {[dict get $values hold_slack] * $scale}]]
}

proc read_violations {path} {
  if {![file exists $path]} {
    error "missing routing metrics $path"
  }
  set file [open $path]
  set text [read $file]
  close $file
  # The router runs again after each antenna repair, and its last count stands.
  set matches [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([-+\w."]+)} $text]
  if {[llength $matches] == 0} {
    error "no count of routing violations in $path"
  }
  set count [lindex $matches end]
  if {![string is integer -strict $count] || $count < 0} {
    error "unreadable count of routing violations in $path: $count"
  }
  return $count
}

proc print_figures {folder} {
  set lines {}
  foreach corner $::corners {
    lassign [read_corner $folder/timing_$corner.rpt $corner] setup hold
    dict set figures setup_slack_${corner}_ns $setup
    dict set figures hold_slack_${corner}_ns $hold
  }
  foreach name {setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns} {
    lappend lines [format "%s = %.4f" $name [dict get $figures $name]]
  }
  lappend lines "route_violations = [read_violations $folder/route.json]"
  puts [join $lines "\n"]
}

# flow run
proc run {command log} {
  set status [catch {exec {*}$command >& $log} message]
  if {$status} {
    error "failed: [join $command] (see $log)"
  }
}

proc make_variable {make name} {
  set value [exec {*}$make print-$name 2>/dev/null]
  if {![regexp "(?n)^$name: (.+)\$" $value -> libraries] || [llength $libraries] == 0} {
    error "the flow gives no $name"
  }
  return $libraries
}

proc run_flow {root folder} {
  file delete -force $folder
  file mkdir $folder
  foreach name {config.mk constraint.sdc} {
    file copy $root/flow/$name $folder/$name
  }
  foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
  }
  set ::env(GANGTRACK_ROOT) $root
  set work $folder/orfs
  set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$folder/config.mk WORK_HOME=$work]
  run $make $folder/flow.log

  set base asap7/gt_logic/base
  file copy $work/logs/$base/5_2_route.json $folder/route.json
  set ::env(FLOW_RESULTS) $work/results/$base
  foreach corner $::corners {
    set ::env(FLOW_CORNER) $corner
    set ::env(FLOW_LIBERTY) [make_variable $make [string toupper $corner]_LIB_FILES]
    set ::env(FLOW_REPORT) $folder/timing_$corner.rpt
    set script [file normalize [info script]]
    run [list openroad -no_init -no_splash -exit -threads 1 $script] $folder/timing_$corner.log
  }
}

# CPU record for the CI's account. Tcl waits for every command it runs, so the children's times in
# /proc/self/stat hold the whole flow.
proc write_cpu_record {folder} {
  set file [open /proc/self/stat]
  set fields [lrange [split [regsub {^.*\) } [read $file] ""]] 11 14]
  close $file
  set seconds [expr {double([tcl::mathop::+ {*}$fields]) / [exec getconf CLK_TCK]}]
  set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "none"}]
  set record [open $folder/cpu_seconds.json w]
  puts $record [format {{"bench": "flow", "corner": "%s", "seconds": %.2f}} $corner $seconds]
  close $record
}

proc main {arguments} {
  set root [file dirname [file dirname [file normalize [info script]]]]
  if {[lindex $arguments 0] eq "--read"} {
    print_figures [lindex $arguments 1]
    return
  }
  if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file normalize $::env(SIGNOFF_DIR)/flow]
  } else {
    set folder $root/build/flow
  }
  set status [catch {run_flow $root $folder} message]
  write_cpu_record $folder
  if {$status} {
    error $message
  }
  print_figures $folder
}

if {[llength [info commands read_db]]} {
  report_corner
} elseif {[catch {main $argv} message]} {
  puts stderr $message
  exit 1
}
