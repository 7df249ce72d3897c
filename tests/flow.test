package require tcltest 2
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_reports.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# status and result of one reader
proc routing {report log} {
    set status [catch {flow_reports::routing_violations [case $report] [case $log]} result]
    return [list $status $result]
}

proc timing {log} {
    set status [catch {flow_reports::timing [case $log]} result]
    return [list $status $result]
}

# routing violations

test flow-drc-clean "an empty report after a last count of 0 is clean, an earlier count of 21 is not read" -body {
    routing flow_drc_clean.rpt flow_route_clean.log
} -result {0 0}

test flow-drc-two "two violations, one with a comment line, agree with the log" -body {
    routing flow_drc_two.rpt flow_route_two.log
} -result {0 2}

test flow-drc-other-format "the same two violations in JSON fail" -body {
    lassign [routing flow_drc_json.rpt flow_route_two.log] status result
    list $status [regexp {line 1 is not in the router's format} $result]
} -result {1 1}

test flow-drc-truncated "a violation without its bbox fails" -body {
    lassign [routing flow_drc_truncated.rpt flow_route_two.log] status result
    list $status [regexp {ends inside a violation} $result]
} -result {1 1}

test flow-drc-count "two violations in the report against none in the log fail" -body {
    lassign [routing flow_drc_two.rpt flow_route_clean.log] status result
    list $status [regexp {holds 2 violations, the routing log 0} $result]
} -result {1 1}

test flow-drc-empty-unconfirmed "an empty report with no count in the log fails" -body {
    lassign [routing flow_drc_clean.rpt flow_route_no_count.log] status result
    list $status [regexp {no violation count} $result]
} -result {1 1}

# timing

test flow-timing "slacks and antennas of the constrained design" -body {
    lassign [timing flow_sta.log] status result
    list $status [dict get $result setup] [dict get $result hold] [dict get $result antenna]
} -result {0 38.12588752618878 0.11240925175517938 0}

test flow-timing-unconstrained "the design timed without its constraints fails" -body {
    lassign [timing flow_sta_unconstrained.log] status result
    list $status [regexp {no constrained setup path} $result]
} -result {1 1}

test flow-timing-missing "a session without its hold result fails" -body {
    lassign [timing flow_sta_no_hold.log] status result
    list $status [regexp {no hold result} $result]
} -result {1 1}

tcltest::cleanupTests
