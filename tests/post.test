package require tcltest 2
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]

proc case {name} {
    return [file join $::root tests cases $name]
}

# runs the post script on a case log with the ideal constants; returns status and output
proc post {kind log} {
    set status [catch {exec tclsh [file join $::root scripts bench_post.tcl] $kind \
        -constants [case post_constants.tcl] [case $log] 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}]
}

# pwm

test post-pwm-worst "the worst pwm record is +10 %, twice its bound" -body {
    lassign [post pwm post_pwm.log] status output
    list $status [near [figure $output error_pct] 10.0 1e-4] \
        [near [figure $output error_of_bound] 2.0 1e-4]
} -result {0 1 1}

test post-pwm-order "the same worst in the other record order" -body {
    lassign [post pwm post_pwm_reversed.log] status output
    list $status [near [figure $output error_pct] 10.0 1e-4]
} -result {0 1}

test post-pwm-garbled "a field with a unit suffix fails" -body {
    lindex [post pwm post_garbled.log] 0
} -result 1

test post-pwm-no-records "a log without record lines fails" -body {
    lindex [post pwm post_no_records.log] 0
} -result 1

test post-pwm-missing "a missing log fails" -body {
    lindex [post pwm no_such.log] 0
} -result 1

test post-pwm-kind "direct records under a pwm bench fail" -body {
    lindex [post pwm post_direct.log] 0
} -result 1

# direct

test post-direct-bound "10 uA read 3 % high is the worst, 0.6 of its bound, above 8 nA at 0.5 nA" -body {
    lassign [post direct post_direct.log] status output
    list $status [near [figure $output error_of_bound] 0.6 1e-4]
} -result {0 1}

# channel

test post-channel-figures "direct 30 nA read 1 nA high is 2/3 of its bound; the dark count is kept" -body {
    lassign [post channel post_channel.log] status output
    list $status [near [figure $output error_of_bound] [expr {2.0 / 3.0}] 1e-4] \
        [figure $output flag_wrong] [figure $output dark_count]
} -result {0 1 0 524287}

test post-channel-flags "a dim frame flagged direct and a bright one flagged pwm are both wrong" -body {
    lassign [post channel post_channel_flags.log] status output
    list $status [figure $output flag_wrong]
} -result {0 2}

test post-channel-invalid "a frame read while valid is low fails" -body {
    lindex [post channel post_channel_invalid.log] 0
} -result 1

test post-channel-no-dark "a run without a dark frame fails" -body {
    lindex [post channel post_channel_no_dark.log] 0
} -result 1



# spread over samples

test post-spread "two samples at 8 nA read +1 and -2 nA: mean -0.5, sigma 2.12, worst -2, one over" -body {
    set status [catch {exec tclsh [file join $::root scripts bench_post.tcl] spread \
        -constants [case post_constants.tcl] [case post_spread_a.log] [case post_spread_b.log] 2>@1} output]
    set line [lindex [regexp -all -inline -line {^8e-09 .*$} $output] 0]
    list $status [lrange $line 2 end]
} -result {0 {2 -0.500 2.121 -2.000 1}}

test post-spread-empty "spread without logs fails" -body {
    catch {exec tclsh [file join $::root scripts bench_post.tcl] spread \
        -constants [case post_constants.tcl] 2>@1}
} -result 1
tcltest::cleanupTests
