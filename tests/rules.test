package require tcltest 2
namespace import tcltest::*

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
set temporary [file join $root build tests]
if {[set index [lsearch -exact $argv -tmpdir]] >= 0} {
    set temporary [file normalize [lindex $argv [expr {$index + 1}]]]
}
set work [file join $temporary rules]
file mkdir $work

# the cases are Magic layouts; Magic writes their GDS as it does for the blocks
proc gds_of {case} {
    global env here work
    set script [file join $work convert_$case.tcl]
    set gds [file join $work $case.gds]
    set channel [open $script w]
    puts $channel "load [file join $here cases $case]"
    puts $channel "gds write $gds"
    puts $channel "quit -noprompt"
    close $channel
    exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        $script < /dev/null > [file join $work convert_$case.log] 2>@1
    return $gds
}

# exit status and printed lines of one rule script
proc rule {script gds} {
    global root
    set status 0
    if {[catch {exec klayout -b -r [file join $root rules $script.drc] -rd input=$gds 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

set clean [gds_of rules_clean]
set far [gds_of rules_far_tie]
set narrow [gds_of rules_metal_space]
set garbled [file join $work garbled.gds]
set channel [open $garbled w]
puts $channel "not a layout"
close $channel

test latchup-clean {N+ 19 um from a tie passes} -body {
    lindex [rule latchup $clean] 0
} -result 0

test latchup-far {N+ 25 um from the only tie fails at its place} -body {
    lassign [rule latchup $far] status output
    list $status [regexp {N\+ area more than 20 um from a substrate tie: Activ \(1/0\) at x 0\.00 y 0\.00 \(um\), up to x 2\.00 y 2\.00} $output]
} -result {1 1}

test latchup-metal-case {the metal case has its tie in reach} -body {
    lindex [rule latchup $narrow] 0
} -result 0

test wide-clean {0.22 um on Metal1 and 0.24 um on Metal2 beside wide lines pass} -body {
    lindex [rule wide_metal $clean] 0
} -result 0

test wide-narrow {0.22 um on Metal2 beside a 0.5 um line over 10 um fails at its place} -body {
    lassign [rule wide_metal $narrow] status output
    list $status [regexp {Mn\.e: space under 0\.24 um beside Metal2 wider than 0\.39 um: Metal2 \(10/0\) at x 5\.00 y -4\.39} $output] \
        [regexp {M1\.e} $output]
} -result {1 1 0}

test wide-far-case {the latch-up case has no metal fault} -body {
    lindex [rule wide_metal $far] 0
} -result 0

test missing {a missing layout fails both rules} -body {
    set missing [file join $work no_such_cell.gds]
    list [lindex [rule latchup $missing] 0] [lindex [rule wide_metal $missing] 0]
} -result {2 2}

test garbled {an unreadable layout fails both rules} -body {
    list [expr {[lindex [rule latchup $garbled] 0] != 0}] [expr {[lindex [rule wide_metal $garbled] 0] != 0}]
} -result {1 1}

cleanupTests
