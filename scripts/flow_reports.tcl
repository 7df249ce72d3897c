namespace eval flow_reports {
    variable number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
}

# Violations in the detailed router's report. Every line must be of the router's
# own format, because a report in any other format would otherwise count as none.
# The count must also agree with the last count in the routing log.
proc flow_reports::routing_violations {report log} {
    variable number
    set bbox "^\\s*bbox = \\(\\s*$number\\s*,\\s*$number\\s*\\) - \\(\\s*$number\\s*,\\s*$number\\s*\\) on Layer \\S+\\s*\$"
    set count 0
    set open 0
    set line_number 0
    foreach line [split $report \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*violation type: \S} $line]} {
            if {$open} {
                error "DRC report line $line_number: a violation starts before the last one has its bbox"
            }
            set open 1
        } elseif {$open && [regexp {^\s*(srcs|comment):} $line]} {
            continue
        } elseif {$open && [regexp $bbox $line]} {
            set open 0
            incr count
        } else {
            error "DRC report line $line_number is not in the router's format: '[string trim $line]'"
        }
    }
    if {$open} {
        error "the DRC report ends inside a violation"
    }

    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $log]
    if {[llength $counts] == 0} {
        error "the routing log gives no violation count"
    }
    set logged [lindex $counts end]
    if {$logged != $count} {
        error "the DRC report holds $count violations, the routing log $logged"
    }
    return $count
}

# Slacks and antenna count from the timing session's result lines. OpenSTA
# gives a slack of about 1e39 where no path is constrained, which would read as
# a large positive slack. The session also prints how many path ends each check
# has, and a check without one fails.
proc flow_reports::timing {output} {
    set results [dict create]
    foreach name {setup hold antenna setup_paths hold_paths} {
        if {![regexp -line "^result $name (\\S+)\$" $output -> value]
                || ![string is double -strict $value]} {
            error "no $name result in the timing session's output"
        }
        dict set results $name $value
    }
    foreach name {antenna setup_paths hold_paths} {
        if {![string is integer -strict [dict get $results $name]]} {
            error "$name count [dict get $results $name] is not an integer"
        }
    }
    foreach check {setup hold} {
        if {[dict get $results ${check}_paths] == 0} {
            error "no constrained $check path"
        }
        set slack [dict get $results $check]
        if {abs($slack) > 1e6} {
            error "$check slack $slack is no timed path's"
        }
    }
    return $results
}
