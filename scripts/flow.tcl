# Slacks are timed here by OpenSTA on 6_final.odb with the flow's own
# extraction, both corners' Liberty loaded and the project's SDC read after
# the tree, since the flow's final report times a single corner.

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_reports.tcl]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set work [file normalize $env(SIGNOFF_DIR)]
} else {
  set work [file join $root build flow]
}
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set cores [expr {[info exists env(FLOW_CORES)] ? $env(FLOW_CORES) : 2}]
set variant base
set platform ihp-sg13g2
set design channel_logic

# fresh run
foreach folder {results logs reports objects} {
  file delete -force [file join $work $folder $platform $design $variant]
}
file mkdir $work

# stock flow
set started [clock milliseconds]
set make_log [file join $work flow_make.log]
if {[catch {
  exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=$cores finish >& $make_log
} message]} {
  catch {puts stderr [exec tail -n 30 $make_log]}
  fail "the stock flow failed, see $make_log"
}
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
puts stderr [format "flow: stock flow took %.0f s" $elapsed]

set results [file join $work results $platform $design $variant]
set reports [file join $work reports $platform $design $variant]
foreach name {6_final.odb 6_final.spef} {
  if {![file exists [file join $results $name]]} { fail "missing [file join $results $name]" }
}

# routing violations
set drc_report [file join $reports 5_route_drc.rpt]
set route_log [file join $work logs $platform $design $variant 5_2_route.log]
foreach name [list $drc_report $route_log] {
  if {![file exists $name]} { fail "missing $name" }
}
set handle [open $drc_report]
set report [read $handle]
close $handle
set handle [open $route_log]
set log [read $handle]
close $handle
if {[catch {flow_reports::routing_violations $report $log} routing]} { fail $routing }

# timing and antennas of the final design
set libraries [file join $flow_home platforms $platform lib]
set session [file join $work flow_sta.tcl]
set handle [open $session w]
puts $handle [join [list \
  "read_db [file join $results 6_final.odb]" \
  "define_corners slow fast" \
  "read_liberty -corner slow [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib]" \
  "read_liberty -corner fast [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]" \
  "read_spef [file join $results 6_final.spef]" \
  "set ::clock_tree_built 1" \
  "source [file join $root flow constraint.sdc]" \
  "puts \"result setup \[worst_slack -max\]\"" \
  "puts \"result hold \[worst_slack -min\]\"" \
  "puts \"result setup_paths \[llength \[find_timing_paths -path_delay max\]\]\"" \
  "puts \"result hold_paths \[llength \[find_timing_paths -path_delay min\]\]\"" \
  "puts \"result antenna \[check_antennas\]\""] \n]
close $handle

set sta_log [file join $work flow_sta.log]
if {[catch {exec openroad -no_init -no_splash -threads $cores -exit $session >& $sta_log} message]} {
  fail "the timing session failed, see $sta_log"
}
set handle [open $sta_log]
set output [read $handle]
close $handle
if {[regexp -line {^\[ERROR} $output]} { fail "the timing session reported an error, see $sta_log" }

if {[catch {flow_reports::timing $output} timing]} { fail $timing }

puts [format "setup_slack_ns = %.4f" [dict get $timing setup]]
puts [format "hold_slack_ns = %.4f" [dict get $timing hold]]
puts "violations = [expr {$routing + [dict get $timing antenna]}]"
