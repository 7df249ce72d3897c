package require tcltest 2
package require math::linearalgebra
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts reading.tcl]

set charge 72e-15

# helpers

proc case {name} {
    return [file join $::root tests cases $name]
}

proc relative {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

proc scratch {name} {
    set directory [file join [tcltest::temporaryDirectory] fit]
    file mkdir $directory
    set path [file join $directory $name]
    file delete -force $path
    return $path
}

# Runs the fit script from the project root and returns its status, stdout
# and stderr.
proc run_fit {args} {
    set errors [scratch stderr.txt]
    set here [pwd]
    cd $::root
    set status [catch {exec tclsh scripts/fit.tcl {*}$args 2> $errors} output options]
    cd $here
    set channel [open $errors r]
    set stderr [read $channel]
    close $channel
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [dict create status $status stdout $output stderr $stderr]
}

# Independent weighted least squares through an SVD, with the abscissa in
# nanoamperes to keep the columns of similar size.
proc reference_fit {points weighted} {
    set rows {}
    set values {}
    foreach {x y bound} $points {
        set scale [expr {$weighted ? 1.0 / $bound : 1.0}]
        lappend rows [list [expr {$x * 1e9 * $scale}] $scale]
        lappend values [expr {$y * $scale}]
    }
    lassign [math::linearalgebra::leastSquaresSVD $rows $values] slope offset
    return [list [expr {$slope * 1e9}] $offset]
}

proc pwm_points {records} {
    set points {}
    foreach record [reading::select $records pwm] {
        set current [dict get $record iph]
        lappend points $current [expr {1.0 / [dict get $record period]}] \
            [reading::bound pwm $current]
    }
    return $points
}

proc direct_points {records} {
    set points {}
    foreach record [reading::select $records direct] {
        set current [dict get $record iph]
        lappend points [dict get $record icol] $current \
            [reading::bound direct $current]
    }
    return $points
}

# parsing

test parse-mixed {records, comments and blank lines} -body {
    set records [reading::load_records [list [case mixed.dat]]]
    set summary {}
    foreach record $records {
        lappend summary [dict get $record kind] \
            [lindex [split [dict get $record where] :] end]
    }
    set summary
} -result {pwm 3 pwm 4 direct 6 direct 8}

test parse-period {T is t_edge - t_start} -body {
    lassign [reading::load_records [list [case mixed.dat]]] first second
    list [expr {[relative [dict get $first period] 72e-6] < 1e-12}] \
        [expr {[relative [dict get $second period] 36e-6] < 1e-12}]
} -result {1 1}

test parse-direct-fields {direct fields in order} -body {
    set record [lindex [reading::load_records [list [case mixed.dat]]] 3]
    list [expr {[dict get $record iph] == 2e-6}] [expr {[dict get $record vcol] == 2.5}] \
        [expr {[dict get $record icol] == 1.98e-6}]
} -result {1 1 1}

test parse-swapped-edges {t_edge before t_start} -body {
    reading::load_records [list [case swapped_edges.dat]]
} -returnCodes error -match glob -result "*swapped_edges.dat:4: *swapped*"

test parse-equal-edges {zero period} -body {
    reading::load_records [list [case equal_edges.dat]]
} -returnCodes error -match glob -result "*equal_edges.dat:2: *swapped*"

test parse-garbled {unknown record} -body {
    reading::load_records [list [case garbled.dat]]
} -returnCodes error -match glob -result "*garbled.dat:2: unknown record 'pwn'*"

test parse-non-numeric {field that is not a number} -body {
    reading::load_records [list [case non_numeric.dat]]
} -returnCodes error -match glob -result "*non_numeric.dat:2: icol '2.0e-6x' is not a number"

test parse-missing-field {too few fields} -body {
    reading::load_records [list [case missing_field.dat]]
} -returnCodes error -match glob -result "*missing_field.dat:2: pwm record needs 3 fields*found 2"

test parse-extra-field {too many fields} -body {
    reading::load_records [list [case extra_field.dat]]
} -returnCodes error -match glob -result "*extra_field.dat:1: direct record needs 3 fields*found 4"

test parse-negative-current {current must be positive} -body {
    reading::load_records [list [case negative_current.dat]]
} -returnCodes error -match glob -result "*negative_current.dat:1: iph must be positive"

test parse-empty {empty file} -body {
    reading::load_records [list [case empty.dat]]
} -returnCodes error -match glob -result "*empty.dat: no records"

test parse-comments-only {file with comments only} -body {
    reading::load_records [list [case comments_only.dat]]
} -returnCodes error -match glob -result "*comments_only.dat: no records"

test parse-missing-file {file that does not exist} -body {
    reading::load_records [list [case no_such_file.dat]]
} -returnCodes error -match glob -result "*no_such_file.dat: cannot read*"

test parse-no-partial {a bad file after a good one fails the whole read} -body {
    reading::load_records [list [case known_ramp.dat] [case garbled.dat]]
} -returnCodes error -match glob -result "*garbled.dat:2:*"

# the dark count, 2^19 - 1, read at its clock's middle: 26.214275 ms
set dark_period [expr {(2**19 - 1 - 2 + 0.5) / 20e6}]

test parse-dark {a dark record of each kind has the dark count's period} -body {
    lassign [reading::load_records [list [case dark_frames.dat]]] pwm direct
    list [dict get $pwm kind] [dict get $pwm dark] \
        [expr {[relative [dict get $pwm period] $dark_period] < 1e-12}] \
        [dict get $direct kind] [dict get $direct dark] [dict exists $direct icol] \
        [expr {[relative [dict get $direct period] $dark_period] < 1e-12}]
} -result {pwm 1 1 direct 1 0 1}

test parse-lit {records with an edge are not dark} -body {
    set records [reading::load_records [list [case mixed.dat]]]
    lsort -unique [lmap record $records {dict get $record dark}]
} -result 0

test parse-dark-misplaced {dark stands only in the last field} -body {
    reading::load_records [list [case dark_misplaced.dat]]
} -returnCodes error -match glob -result "*dark_misplaced.dat:1: t_start 'dark' is not a number"

test parse-dark-garbled {a misspelt dark fails} -body {
    reading::load_records [list [case dark_garbled.dat]]
} -returnCodes error -match glob -result "*dark_garbled.dat:1: icol 'drak' is not a number"

test parse-no-files {no file given} -body {
    reading::load_records {}
} -returnCodes error -result "no data file given"

# bounds

test bound-pwm {five percent of the current} -body {
    list [expr {[relative [reading::bound pwm 1e-9] 5e-11] < 1e-12}] \
        [expr {[relative [reading::bound pwm 20e-12] 1e-12] < 1e-12}]
} -result {1 1}

test bound-direct-floor {one nanoampere at the low end} -body {
    list [expr {[reading::bound direct 8e-9] == 1e-9}] \
        [expr {[reading::bound direct 1e-12] == 1e-9}]
} -result {1 1}

test bound-direct-percent {five percent above 20 nA} -body {
    list [expr {[relative [reading::bound direct 100e-9] 5e-9] < 1e-12}] \
        [expr {[relative [reading::bound direct 10e-6] 5e-7] < 1e-12}]
} -result {1 1}

# readings

test reading-pwm {(1/T - b) / a} -body {
    expr {[relative [reading::pwm_current 1e13 0.0 1e-4] 1e-9] < 1e-12}
} -result 1

test reading-pwm-sign {the offset is subtracted} -body {
    expr {[relative [reading::pwm_current 1e13 2e3 1e-4] 8e-10] < 1e-12}
} -result 1

test reading-direct {a * Icol + b} -body {
    expr {[relative [reading::direct_current 1.02 -3e-9 1e-6] 1.017e-6] < 1e-12}
} -result 1

test reading-dark {a dark record reads as the logic presents it, from either bench} -body {
    set records [reading::load_records [list [case dark_frames.dat]]]
    set constants [dict create a_pwm [expr {1.0 / $charge}] b_pwm 0.0 a_dir 2.0 b_dir 1e-6]
    set expected [expr {$charge / $dark_period}]
    lmap record $records {
        expr {[relative [reading::read_current $record $constants] $expected] < 1e-12}
    }
} -result {1 1}

test reading-dark-bound {a dark 20 nA direct frame is judged on its own bound} -body {
    set records [reading::load_records [list [case dark_frames.dat]]]
    set constants [dict create a_pwm [expr {1.0 / $charge}] b_pwm 0.0 a_dir 1.0 b_dir 0.0]
    lassign [reading::error_of_bound [reading::select $records direct] $constants] worst
    expr {abs($worst - (20e-9 - $charge / $dark_period) / 1e-9) < 1e-9}
} -result 1

test reading-count-time {middle of the clock period} -body {
    expr {[relative [reading::count_time 102 2 20e6] 5.025e-6] < 1e-12}
} -result 1

# fits

test fit-known-ramp-gain {ideal ramp gives a_pwm = 1/Q} -body {
    lassign [reading::fit_pwm [reading::load_records [list [case known_ramp.dat]]]] a b
    expr {[relative $a [expr {1.0 / $charge}]] < 1e-9}
} -result 1

test fit-known-ramp-offset {ideal ramp gives b_pwm = 0} -body {
    set records [reading::load_records [list [case known_ramp.dat]]]
    lassign [reading::fit_pwm $records] a b
    # against the smallest 1/T of the set, 1/3.6 ms
    expr {abs($b) < 1e-9 / 3.6e-3}
} -result 1

test fit-known-ramp-readings {every reading returns its current} -body {
    set records [reading::load_records [list [case known_ramp.dat]]]
    lassign [reading::fit_pwm $records] a b
    set worst 0.0
    foreach record $records {
        set read [reading::pwm_current $a $b [dict get $record period]]
        set worst [expr {max($worst, [relative $read [dict get $record iph]])}]
    }
    expr {$worst < 1e-9}
} -result 1

test fit-known-ramp-ignores-direct {direct records do not enter the pwm fit} -body {
    set records [reading::load_records [list [case direct_line.dat] [case known_ramp.dat]]]
    lassign [reading::fit_pwm $records] a b
    expr {[relative $a [expr {1.0 / $charge}]] < 1e-9}
} -result 1

test fit-ignores-dark {dark records enter neither fit} -body {
    set records [reading::load_records [list [case known_ramp.dat] [case dark_frames.dat] \
        [case direct_line.dat]]]
    lassign [reading::fit_pwm $records] a_pwm b_pwm
    lassign [reading::fit_direct $records] a_dir b_dir
    list [expr {[relative $a_pwm [expr {1.0 / $charge}]] < 1e-9}] \
        [expr {abs($b_pwm) < 1e-9 / 3.6e-3}] \
        [expr {[relative $a_dir 1.02] < 1e-9}] [expr {[relative $b_dir -3e-9] < 1e-9}]
} -result {1 1 1 1}

test fit-direct-line {known gain and negative offset} -body {
    set records [reading::load_records [list [case direct_line.dat]]]
    lassign [reading::fit_direct $records] a b
    list [expr {[relative $a 1.02] < 1e-9}] [expr {[relative $b -3e-9] < 1e-9}]
} -result {1 1}

test fit-delay-ramp {weighted fit of a ramp with 40 ns of delay} -body {
    set records [reading::load_records [list [case delay_ramp.dat]]]
    lassign [reading::fit_pwm $records] a b
    lassign [reference_fit [pwm_points $records] 1] a_reference b_reference
    list [expr {[relative $a $a_reference] < 1e-9}] \
        [expr {abs($b - $b_reference) < 1e-9 * $a_reference * 20e-12}]
} -result {1 1}

test fit-delay-ramp-weights-matter {the delay case tells weighted from plain} -body {
    set records [reading::load_records [list [case delay_ramp.dat]]]
    lassign [reference_fit [pwm_points $records] 1] a_weighted
    lassign [reference_fit [pwm_points $records] 0] a_plain
    expr {[relative $a_plain $a_weighted] > 1e-3}
} -result 1

test fit-delay-ramp-residual {delay residue within its 1.2 % share} -body {
    set records [reading::load_records [list [case delay_ramp.dat]]]
    lassign [reading::fit_pwm $records] a b
    set constants [dict create a_pwm $a b_pwm $b a_dir 1 b_dir 0]
    lassign [reading::error_pct $records $constants] worst record
    list [expr {$worst > 0.1 && $worst < 1.2}] [expr {[dict get $record iph] == 30e-9}]
} -result {1 1}

test fit-direct-spread {weighted fit of a direct line with spread} -body {
    set records [reading::load_records [list [case direct_spread.dat]]]
    lassign [reading::fit_direct $records] a b
    lassign [reference_fit [direct_points $records] 1] a_reference b_reference
    list [expr {[relative $a $a_reference] < 1e-9}] \
        [expr {abs($b - $b_reference) < 1e-9 * 1e-9}]
} -result {1 1}

test fit-direct-spread-weights-matter {the spread case tells weighted from plain} -body {
    set records [reading::load_records [list [case direct_spread.dat]]]
    lassign [reference_fit [direct_points $records] 1] a_weighted b_weighted
    lassign [reference_fit [direct_points $records] 0] a_plain b_plain
    expr {abs($b_plain - $b_weighted) > 0.1e-9}
} -result 1

test fit-one-current-pwm {one current is not enough} -body {
    reading::fit_pwm [reading::load_records [list [case one_current.dat]]]
} -returnCodes error -result "pwm fit needs at least two distinct currents"

test fit-one-current-direct {one current is not enough} -body {
    reading::fit_direct [reading::load_records [list [case one_current.dat]]]
} -returnCodes error -result "direct fit needs at least two distinct currents"

test fit-no-pwm-records {direct records alone give no pwm fit} -body {
    reading::fit_pwm [reading::load_records [list [case direct_line.dat]]]
} -returnCodes error -result "pwm fit needs at least two distinct currents"

# worst errors

# Direct pair: the 8 nA record reads 0.5 nA high (0.5 of its bound, 6.25 %),
# the 1 uA record reads 40 nA low (0.8 of its bound, 4 %).
set direct_pair [list \
    [reading::parse_line "direct 8e-9 0.5 8.5e-9" small] \
    [reading::parse_line "direct 1e-6 0.5 0.96e-6" large]]
set direct_constants [dict create a_pwm 1 b_pwm 0 a_dir 1.0 b_dir 0.0]

# pwm pair: the 1 nA record reads 2 % high (0.4 of its bound), the 10 pA
# record reads 3 % low (0.6 of its bound).
set pwm_pair [list \
    [reading::parse_line "pwm 1e-9 0 [expr {$charge / 1.02e-9}]" high] \
    [reading::parse_line "pwm 1e-11 0 [expr {$charge / 0.97e-11}]" low]]
set pwm_constants [dict create a_pwm [expr {1.0 / $charge}] b_pwm 0.0 a_dir 1 b_dir 0]

proc judged {measure records constants} {
    lassign [reading::$measure $records $constants] worst record
    return [list [format %.6g $worst] [dict get $record where]]
}

test worst-direct-bound {largest error of bound, both orders} -body {
    list [judged error_of_bound $direct_pair $direct_constants] \
        [judged error_of_bound [lreverse $direct_pair] $direct_constants]
} -result {{0.8 large} {0.8 large}}

test worst-direct-pct {largest percent error, both orders} -body {
    list [judged error_pct $direct_pair $direct_constants] \
        [judged error_pct [lreverse $direct_pair] $direct_constants]
} -result {{6.25 small} {6.25 small}}

test worst-pwm-bound {largest error of bound, both orders} -body {
    list [judged error_of_bound $pwm_pair $pwm_constants] \
        [judged error_of_bound [lreverse $pwm_pair] $pwm_constants]
} -result {{0.6 low} {0.6 low}}

test worst-pwm-pct {largest percent error, both orders} -body {
    list [judged error_pct $pwm_pair $pwm_constants] \
        [judged error_pct [lreverse $pwm_pair] $pwm_constants]
} -result {{3 low} {3 low}}

test worst-mixed {each record is judged with its own constants} -body {
    set constants [dict merge $pwm_constants [dict create a_dir 1.0 b_dir 0.0]]
    judged error_of_bound [concat $pwm_pair $direct_pair] $constants
} -result {0.8 large}

test worst-empty {no records to judge} -body {
    reading::error_of_bound {} $direct_constants
} -returnCodes error -result "no records to judge"

# fit script

test tool-output {header, constants and residual lines} -body {
    set out [scratch fit_constants.tcl]
    set relative_out [string range $out [string length $root/] end]
    if {![string match $root/* $out]} {
        set relative_out $out
    }
    set result [run_fit -o $relative_out tests/cases/known_ramp.dat tests/cases/direct_line.dat]
    set channel [open $out r]
    set header [gets $channel]
    close $channel
    list [dict get $result status] \
        [expr {$header eq "# generated by: tclsh scripts/fit.tcl -o $relative_out\
            tests/cases/known_ramp.dat tests/cases/direct_line.dat"}] \
        [regexp {^pwm: worst error \S+ of bound at \S+known_ramp.dat:\d+ \(iph \S+ A\)\ndirect: worst error \S+ of bound at \S+direct_line.dat:\d+ \(iph \S+ A\)$} \
            [dict get $result stdout]]
} -result {0 1 1}

test tool-dark {dark records are kept out of the fit and its report} -body {
    set out [scratch fit_dark.tcl]
    set result [run_fit -o $out tests/cases/known_ramp.dat tests/cases/dark_frames.dat \
        tests/cases/direct_line.dat]
    list [dict get $result status] \
        [regexp -line {^pwm: worst error \S+ of bound at \S+known_ramp.dat:\d+} [dict get $result stdout]] \
        [regexp -line {^direct: worst error \S+ of bound at \S+direct_line.dat:\d+} [dict get $result stdout]] \
        [regexp -line {^2 dark records kept out of the fit$} [dict get $result stdout]]
} -result {0 1 1 1}

test tool-precision {sourced constants equal the fit exactly} -body {
    set out [scratch fit_precision.tcl]
    run_fit -o $out tests/cases/delay_ramp.dat tests/cases/direct_spread.dat
    set records [reading::load_records [list [case delay_ramp.dat] [case direct_spread.dat]]]
    lassign [reading::fit_pwm $records] a_pwm b_pwm
    lassign [reading::fit_direct $records] a_dir b_dir
    set child [interp create]
    $child eval [list source $out]
    set same [list]
    foreach name {a_pwm b_pwm a_dir b_dir} {
        lappend same [expr {[$child eval [list set fit($name)]] == [set $name]}]
    }
    interp delete $child
    set same
} -result {1 1 1 1}

test tool-swapped-edges {failure exits non-zero and writes nothing} -body {
    set out [scratch fit_swapped.tcl]
    set result [run_fit -o $out tests/cases/known_ramp.dat tests/cases/swapped_edges.dat]
    list [dict get $result status] [file exists $out] [file exists $out.tmp] \
        [string match "fit: *swapped_edges.dat:4: *swapped*" [dict get $result stderr]]
} -result {1 0 0 1}

test tool-missing-file {missing file} -body {
    set out [scratch fit_missing.tcl]
    set result [run_fit -o $out tests/cases/no_such_file.dat]
    list [dict get $result status] [file exists $out] \
        [string match "*no_such_file.dat: cannot read*" [dict get $result stderr]]
} -result {1 0 1}

test tool-one-reading {both readings must be fitted} -body {
    set out [scratch fit_pwm_only.tcl]
    set result [run_fit -o $out tests/cases/known_ramp.dat]
    list [dict get $result status] [file exists $out] \
        [string match "*direct fit needs at least two distinct currents*" [dict get $result stderr]]
} -result {1 0 1}

test tool-usage {no output file given} -body {
    set result [run_fit tests/cases/known_ramp.dat]
    list [dict get $result status] [string match "fit: usage:*" [dict get $result stderr]]
} -result {1 1}

file delete -force [file join [tcltest::temporaryDirectory] fit]
tcltest::cleanupTests
