package require tcltest 2
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
set temporary [file join $root build tests]
if {[set index [lsearch -exact $argv -tmpdir]] >= 0} {
    set temporary [file normalize [lindex $argv [expr {$index + 1}]]]
}
set known [file join $root tests cases budget known]

# a fresh copy of the known runs, to be damaged by a test
proc runs {name} {
    set folder [file join $::temporary budget $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy $::known $folder
    return $folder
}

proc budget {folder} {
    set status [catch {exec tclsh [file join $::root scripts budget.tcl] -samples 3 $folder 2>@1} output]
    return [list $status $output]
}

# value of one row, by figure and corner, or another column of it
proc cell {output figure corner {column 4}} {
    foreach line [split $output \n] {
        set fields [lmap field [split $line |] {string trim $field}]
        if {[lindex $fields 2] eq $figure && [lindex $fields 3] eq $corner} {
            return [lindex $fields $column]
        }
    }
    error "no row $figure at $corner in: $output"
}

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

test budget-known "corner values, spreads and sample sigma of the known runs" -body {
    lassign [budget $known] status output
    list $status [cell $output delay_fast_ns ss_cold] \
        [cell $output delay_fast_ns "spread, ff_hot against tt"] \
        [cell $output delay_slow_ns "spread, ss_cold against tt"] \
        [cell $output trip_mv "tt, sigma of 3 samples"] \
        [cell $output trip_mv "ff_hot, mean of 3 samples"] \
        [cell $output leak_1v5_pa ff_hot] \
        [cell $output gain_error_pct "tt, sigma of 3 samples"] \
        [cell $output step_mv "spread, ss_cold against tt"] \
        [cell $output settle_max_us ff_hot] \
        [cell $output drift_na "spread, ff_hot against tt"]
} -result {0 28 5 30 1 11 0.73 1 0.02 8.3 0.09}

test budget-order "the worst corner follows the values when they swap corners" -body {
    set folder [runs swapped]
    set spec [file join $folder corners spec comparator]
    file rename [file join $spec ss_cold] [file join $spec held]
    file rename [file join $spec ff_hot] [file join $spec ss_cold]
    file rename [file join $spec held] [file join $spec ff_hot]
    lassign [budget $folder] status output
    list $status [cell $output delay_fast_ns "spread, ss_cold against tt"] \
        [cell $output delay_slow_ns "spread, ff_hot against tt"]
} -result {0 5 30}

test budget-missing "a missing corner log fails" -body {
    set folder [runs missing]
    file delete [file join $folder corners spec leakage ff_hot run.log]
    lindex [budget $folder] 0
} -result 1

test budget-missing-sample "a missing sample fails" -body {
    set folder [runs short]
    file delete -force [file join $folder samples spec offset ss_cold_sample_2]
    lindex [budget $folder] 0
} -result 1

test budget-garbled "a value that is not a number fails" -body {
    set folder [runs garbled]
    write [file join $folder corners spec injection tt run.log] \
        "injection_mv = 1.2e-0x\ninjection_pct = 1.0"
    lindex [budget $folder] 0
} -result 1

test budget-nan "nan from a failed measure fails" -body {
    set folder [runs nan]
    write [file join $folder corners spec pd_node ss_cold run.log] \
        "node_ff = nan\nkickback_fast_fc = -0.2\nkickback_slow_fc = -0.1"
    lindex [budget $folder] 0
} -result 1

test budget-absent "a log without its figure fails" -body {
    set folder [runs absent]
    write [file join $folder corners spec gain tt run.log] "Error: measure icol_read failed"
    lindex [budget $folder] 0
} -result 1

test budget-twice "a figure printed twice in one run fails" -body {
    set folder [runs twice]
    write [file join $folder mirror spec mirror tt_sample_1 run.log] \
        "gain_error_pct = 1.0\ngain_error_pct = 2.0"
    lindex [budget $folder] 0
} -result 1

test budget-noise "noise figures at each corner, in their units, with no spread" -body {
    lassign [budget $known] status output
    list $status [cell $output sample_noise_na tt] [cell $output sample_noise_na ss_cold] \
        [cell $output sample_noise_na ff_hot] [cell $output sample_noise_na ff_hot 5] \
        [cell $output hold_noise_uv ss_cold 5] [cell $output held_gm_microsiemens ff_hot] \
        [cell $output held_gm_microsiemens tt 5] \
        [regexp {sample_noise_na \| spread} $output]
} -result {0 0.12 0.1144 0.1248 nA uV 0.48 uS 0}

test budget-noise-missing "a noise run without its figure fails and names it" -body {
    set folder [runs noise_missing]
    write [file join $folder corners spec sample_noise ss_cold run.log] \
        "hold_noise_uv = 220\nswitch_noise_uv = 11\nheld_gm_microsiemens = 0.52\nError: no such vector gm"
    lassign [budget $folder] status output
    list $status [string match "*no figure sample_noise_na*" $output]
} -result {1 1}

test budget-noise-garbled "a noise figure that is not a number fails and names it" -body {
    set folder [runs noise_garbled]
    write [file join $folder corners spec sample_noise ff_hot run.log] \
        "hold_noise_uv = 260\nswitch_noise_uv = 15\nheld_gm_microsiemens = 0.48\nsample_noise_na = -nan"
    lassign [budget $folder] status output
    list $status [string match "*sample_noise_na is not a number*" $output]
} -result {1 1}

test budget-noise-no-run "a corner without its noise run fails" -body {
    set folder [runs noise_no_run]
    file delete -force [file join $folder corners spec sample_noise tt]
    lindex [budget $folder] 0
} -result 1

tcltest::cleanupTests
