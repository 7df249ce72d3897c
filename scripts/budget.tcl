#!/usr/bin/env tclsh
# usage: tclsh scripts/budget.tcl ?-samples N? OUT
package require Tcl 8.6

set corners {tt ss_cold ff_hot}
set units {ns ns us us mv mV uv uV pct % pa pA ff fF fc fC na nA microsiemens uS}

proc fail {message} {
    puts stderr "budget: $message"
    exit 1
}

# figures printed as "name = number" by one run
proc read_log {path} {
    if {![file isfile $path]} {
        fail "missing log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc number {path name figures} {
    if {![dict exists $figures $name]} {
        fail "no figure $name in $path"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        fail "figure $name printed [llength $values] times in $path"
    }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "figure $name is not a number in $path: $value"
    }
    return [expr {double($value)}]
}

proc corner_log {out bench corner} {
    return [file join $out corners spec $bench $corner run.log]
}

proc corner_value {out bench corner name} {
    set path [corner_log $out $bench $corner]
    return [number $path $name [read_log $path]]
}

# one figure over every sample of a run; mean and sigma (n - 1)
proc sample_values {folder bench corner name expected} {
    set logs [lsort [glob -nocomplain -directory [file join $folder spec $bench] \
        ${corner}_sample_*/run.log]]
    if {[llength $logs] != $expected} {
        fail "$expected samples expected at $corner in $folder, found [llength $logs]"
    }
    set values {}
    foreach path $logs {
        lappend values [number $path $name [read_log $path]]
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# the corner furthest from tt, with its distance
proc spread {values} {
    set typical [dict get $values tt]
    set worst_corner ""
    set worst -1.0
    dict for {corner value} $values {
        if {$corner eq "tt"} {
            continue
        }
        set distance [expr {abs($value - $typical)}]
        if {$distance > $worst} {
            set worst $distance
            set worst_corner $corner
        }
    }
    return [list $worst_corner $worst]
}

proc unit {name} {
    set suffix [lindex [split $name _] end]
    if {![dict exists $::units $suffix]} {
        fail "no unit for $name"
    }
    return [dict get $::units $suffix]
}

proc row {term figure corner value run} {
    lappend ::rows [list $term $figure $corner [format %.4g $value] [unit $figure] $run]
}

# one figure at every corner
proc corner_figures {out term bench name} {
    set values [dict create]
    foreach corner $::corners {
        set value [corner_value $out $bench $corner $name]
        dict set values $corner $value
        row $term $name $corner $value [file dirname [corner_log $out $bench $corner]]
    }
    return $values
}

# corner figures with their spread from tt
proc corner_rows {out term bench names} {
    foreach name $names {
        lassign [spread [corner_figures $out $term $bench $name]] corner distance
        row $term $name "spread, $corner against tt" $distance "$bench at tt and $corner"
    }
}

# rms figures stand at each corner on their own, with no spread
proc noise_rows {out term bench names} {
    foreach name $names {
        corner_figures $out $term $bench $name
    }
}

proc sample_rows {out folder term bench name corners expected} {
    foreach corner $corners {
        lassign [sample_values [file join $out $folder] $bench $corner $name $expected] mean sigma
        set run [file join $out $folder spec $bench ${corner}_sample_*]
        row $term $name "$corner, mean of $expected samples" $mean $run
        row $term $name "$corner, sigma of $expected samples" $sigma $run
    }
}

set expected 30
set arguments $argv
if {[lindex $arguments 0] eq "-samples"} {
    set expected [lindex $arguments 1]
    set arguments [lrange $arguments 2 end]
}
if {[llength $arguments] != 1 || ![string is integer -strict $expected] || $expected < 2} {
    fail "usage: budget.tcl ?-samples N? OUT"
}
set out [lindex $arguments 0]
set rows {}

# pwm reading
corner_rows $out "comparator delay" comparator {delay_fast_ns delay_slow_ns}
corner_rows $out "threshold offset, systematic" offset {trip_mv}
sample_rows $out samples "threshold offset, random" offset trip_mv $corners $expected
corner_rows $out "reset charge injection" injection {injection_mv injection_pct}
corner_rows $out "leakage into pd" leakage {leak_1v5_pa leak_2v7_pa leak_mean_pa}
corner_rows $out "node capacitance and kickback" pd_node {node_ff kickback_fast_fc kickback_slow_fc}

# direct reading
corner_rows $out "mirror gain over corners" gain {idle_na gain_error_8n_pct gain_error_120n_pct gain_error_1u_pct}
sample_rows $out mirror "mirror gain, random" mirror gain_error_pct tt $expected
corner_rows $out "sample: switch charge, step of the hold node" sample {step_mv}
corner_rows $out "sample: settling in az" sample {settle_us first_reset_us}
corner_rows $out "sample: hold over a 2^19-count frame" hold {drift_na}
noise_rows $out "sample: noise frozen at the hold node, rms (.noise estimate)" sample_noise \
    {hold_noise_uv switch_noise_uv held_gm_microsiemens sample_noise_na}
corner_rows $out "settling at the reading" settling {settle_max_us}

puts "| term | figure | corner | value | unit | run |"
puts "| --- | --- | --- | --- | --- | --- |"
foreach row $rows {
    puts "| [join $row { | }] |"
}
