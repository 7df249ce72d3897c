package require tcltest 2
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]

proc case {name} {
    return [file join $::root tests cases $name]
}

# runs the post script on a case log with the ideal constants and a threshold of 90;
# returns status and output
proc post {kind log args} {
    if {[llength $args] == 0} {
        set args {-threshold 90}
    }
    set status [catch {exec tclsh [file join $::root scripts bench_post.tcl] $kind \
        -constants [case post_constants.tcl] {*}$args [case $log] 2>@1} output]
    return [list $status $output]
}

proc figures {output name} {
    return [regexp -all -inline -line -- "^$name = \\S+\$" $output]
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

test post-pwm-dark "a dark 2 nA frame reads 2.75 pA, 99.86 % low, and is the worst" -body {
    lassign [post pwm post_pwm_dark.log] status output
    set dark [expr {72e-15 / ((2**19 - 1 - 2 + 0.5) / 20e6)}]
    list $status [near [figure $output error_pct] [expr {100.0 * (1 - $dark / 2e-9)}] 1e-6]
} -result {0 1}

# direct

test post-direct-bound "10 uA read 3 % high is the worst, 0.6 of its bound, above 8 nA at 0.5 nA" -body {
    lassign [post direct post_direct.log] status output
    list $status [near [figure $output error_of_bound] 0.6 1e-4]
} -result {0 1}

test post-direct-dark "a dark 20 nA frame is 19.997 of its bound, over an 8 nA frame at 0.5" -body {
    lassign [post direct post_direct_dark.log] status output
    set dark [expr {72e-15 / ((2**19 - 1 - 2 + 0.5) / 20e6)}]
    list $status [near [figure $output error_of_bound] [expr {(20e-9 - $dark) / 1e-9}] 1e-6]
} -result {0 1}

# startup

test post-startup-worst "a 1 nA pwm frame read 10 % high outweighs a 1 uA direct frame 3 % high" -body {
    lassign [post startup post_startup.log] status output
    list $status [near [figure $output error_of_bound] 2.0 1e-4]
} -result {0 1}

test post-startup-order "direct first and worse: 8 % high at 1 uA against 2 % at 1 nA" -body {
    lassign [post startup post_startup_reversed.log] status output
    list $status [near [figure $output error_of_bound] 1.6 1e-4]
} -result {0 1}

test post-startup-no-pwm "a startup run without its pwm first frame fails" -body {
    lindex [post startup post_startup_no_pwm.log] 0
} -result 1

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

test post-channel-margins "margins to 90: 1 nA at 1442 is 1352 above, 1 uA at 3 is 87 below; 30 nA has none" -body {
    lassign [post channel post_channel.log] status output
    list $status [figures $output threshold_margin]
} -result {0 {{threshold_margin = 1352} {threshold_margin = 87}}}

test post-channel-margins-wrong-side "a 1 nA count of 40 and a 1 uA count of 1442 give negative margins" -body {
    lassign [post channel post_channel_flags.log] status output
    list $status [figures $output threshold_margin]
} -result {0 {{threshold_margin = -50} {threshold_margin = -1352}}}

test post-channel-threshold "the margins follow the threshold given" -body {
    lassign [post channel post_channel.log -threshold 100] status output
    list $status [figures $output threshold_margin]
} -result {0 {{threshold_margin = 1342} {threshold_margin = 97}}}

test post-channel-threshold-garbled "a threshold that is not a positive count fails" -body {
    list [lindex [post channel post_channel.log -threshold 9x] 0] \
        [lindex [post channel post_channel.log -threshold 0] 0]
} -result {1 1}

test post-channel-no-margin "a run with no frame outside the handover range fails" -body {
    lindex [post channel post_channel_no_margin.log] 0
} -result 1

test post-channel-invalid "a frame read while valid is low fails" -body {
    lindex [post channel post_channel_invalid.log] 0
} -result 1

test post-channel-no-dark "a run without a dark frame fails" -body {
    lindex [post channel post_channel_no_dark.log] 0
} -result 1

test post-channel-kick "the largest vrst kick is 26.8 mV, after the 1 nA frame" -body {
    lassign [post channel post_channel.log] status output
    list $status [near [figure $output vrst_kick_mv] 26.8 1e-4] [figure $output vrst_kick_after_na]
} -result {0 1 1}

test post-channel-no-kick "a run without kick lines fails" -body {
    lassign [post channel post_channel_no_kick.log] status output
    list $status [regexp {no kick lines} $output]
} -result {1 1}

test post-channel-kick-missing "a frame without its kick line fails" -body {
    lassign [post channel post_channel_kick_missing.log] status output
    list $status [regexp {3 kick lines for 4 frames} $output]
} -result {1 1}

test post-channel-kick-garbled "a kick with a unit suffix fails" -body {
    lassign [post channel post_channel_kick_garbled.log] status output
    list $status [regexp {kick 2: excursion '26.8mV' is not a number} $output]
} -result {1 1}

test post-channel-kick-order "a kick that names another frame than its own fails" -body {
    lassign [post channel post_channel_kick_order.log] status output
    list $status [regexp {kick 3: after a 1e-0?6 A frame, but frame 3 is 3e-0?8 A} $output]
} -result {1 1}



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
