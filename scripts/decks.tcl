namespace eval decks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A bench deck through the corner's header and netlist, as $SIGNOFF_DIR/NAME.sp.
# Each edit is a pattern and its replacement, and must match a line of the bench.
proc decks::write {name bench title edits} {
    variable root
    global env
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($variable)]} {
            error "$variable is not set"
        }
    }
    set in [open [file join $root benches $bench]]
    set lines [split [read $in] \n]
    close $in
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    foreach {pattern replacement} $edits {
        if {![regsub -line $pattern $body $replacement body]} {
            error "benches/$bench has no line matching '$pattern'"
        }
    }

    set out [open [file join $env(SIGNOFF_DIR) $name.sp] w]
    puts $out $title
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    puts $out $body
    close $out
}

# Runs the written decks side by side, one ngspice thread each, and returns
# each one's log text and CPU time in seconds, by name. A measure named in
# may_fail may fail, as a bench's may_fail in signoff/channel.toml lets it; any
# other error voids the run.
proc decks::run {names may_fail} {
    global env
    set work $env(SIGNOFF_DIR)
    foreach name $names {
        set deck [file join $work $name.sp]
        set pipes($name) [open |[list /usr/bin/time -f "%U %S" -o [file join $work $name.time] \
            ngspice -b $deck >& [file join $work $name.log]] w]
    }

    # ngspice reads nothing from the pipe, and closing it waits for the process
    set failures {}
    foreach name $names {
        if {[catch {close $pipes($name)} message]} {
            lappend failures "ngspice failed on $name: $message"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }

    set results [dict create]
    foreach name $names {
        set in [open [file join $work $name.log]]
        set text [read $in]
        close $in
        set scanned $text
        foreach measure $may_fail {
            set scanned [regsub -all -line "^Error: measure +$measure .*\$" $scanned {}]
        }
        if {[regexp -line {^(error:.*|Error:.*)$} $scanned line]} {
            error "$name: $line"
        }
        set in [open [file join $work $name.time]]
        lassign [read $in] user system
        close $in
        dict set results $name [dict create text $text cpu [expr {$user + $system}]]
    }
    return $results
}
