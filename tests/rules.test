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
set shielded [gds_of rules_hold_shielded]
set open_plate [gds_of rules_hold_open_plate]
set open_diffusion [gds_of rules_hold_open_diffusion]
set floating [gds_of rules_hold_floating_shield]
set no_vss [gds_of rules_hold_no_vss]
set no_label [gds_of rules_hold_no_label]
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

test hold-shielded {a hold plate and a hold diffusion under vss TopMetal2 pass} -body {
    lassign [rule hold_shield $shielded] status output
    list $status [regexp {hold shield: clean} $output]
} -result {0 1}

test hold-open-plate {a hold plate outside the TopMetal2 fails at its place} -body {
    lassign [rule hold_shield $open_plate] status output
    list $status [regexp {MIM top plate on hold is not under vss TopMetal2: MIM \(36/0\) at x 0\.60 y 0\.60 \(um\), up to x 7\.40 y 7\.40} $output] \
        [regexp {diffusion on hold} $output]
} -result {1 1 0}

test hold-open-diffusion {a hold diffusion outside the TopMetal2 fails at its place} -body {
    lassign [rule hold_shield $open_diffusion] status output
    list $status [regexp {diffusion on hold is not under vss TopMetal2: Activ \(1/0\) at x 10\.00 y 1\.00 \(um\), up to x 11\.00 y 2\.00} $output] \
        [regexp {MIM top plate on hold} $output]
} -result {1 1 0}

test hold-floating-shield {TopMetal2 with no via to vss shields nothing} -body {
    lassign [rule hold_shield $floating] status output
    list $status [regexp {MIM top plate on hold is not under} $output] [regexp {diffusion on hold is not under} $output]
} -result {1 1 1}

test hold-no-vss {a hold capacitor without a vss label fails} -body {
    lassign [rule hold_shield $no_vss] status output
    list $status [regexp {no vss label} $output]
} -result {1 1}

test hold-no-label {a capacitor on vss whose top plate has no label fails} -body {
    lassign [rule hold_shield $no_label] status output
    list $status [regexp {top plate on no labelled net, so it cannot be told from hold} $output]
} -result {1 1}

test hold-none {a layout without a hold net passes} -body {
    lassign [rule hold_shield $clean] status output
    list $status [regexp {no hold label} $output]
} -result {0 1}

test missing {a missing layout fails every rule} -body {
    set missing [file join $work no_such_cell.gds]
    list [lindex [rule latchup $missing] 0] [lindex [rule wide_metal $missing] 0] [lindex [rule hold_shield $missing] 0]
} -result {2 2 2}

test garbled {an unreadable layout fails every rule} -body {
    list [expr {[lindex [rule latchup $garbled] 0] != 0}] [expr {[lindex [rule wide_metal $garbled] 0] != 0}] \
        [expr {[lindex [rule hold_shield $garbled] 0] != 0}]
} -result {1 1 1}

cleanupTests
