# The self-checking logic bench runs once for each corner's model parameters,
# and the figures are the sums over the runs.
set root [pwd]
set corners {tt ss_cold ff_hot}

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    set out [file join $root build logic]
}
file mkdir $out

# fit constants
set constants [file join $root fit constants.tcl]
if {[catch {source $constants} message]} {
    fail "cannot read $constants: $message"
}
foreach name {a_pwm b_pwm a_dir b_dir} {
    if {![info exists fit($name)] || ![string is double -strict $fit($name)]} {
        fail "$constants has no number for $name"
    }
}

# compile
set sources [list \
    [file join $root rtl channel_logic.sv] \
    [file join $root model channel_model.sv] \
    [file join $root tests logic_bench.sv]]
foreach source $sources {
    if {![file readable $source]} {
        fail "missing $source"
    }
}
set image [file join $out logic_bench.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}

# runs
set totals {failures 0 checks 0 unknown_outputs 0}
foreach corner $corners {
    set params [file join $root model params $corner.txt]
    if {![file readable $params]} {
        fail "missing $params"
    }
    set log [file join $out $corner.log]
    set command [list vvp -n $image +model_params=$params +corner=$corner \
        +a_pwm=$fit(a_pwm) +b_pwm=$fit(b_pwm) +a_dir=$fit(a_dir) +b_dir=$fit(b_dir)]
    set status [catch {exec {*}$command > $log 2>@1} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line]} {
            puts $line
        }
    }
    if {$status} {
        fail "vvp failed at $corner, see $log: $message"
    }

    # figures of the run
    set figures [dict create]
    foreach name [dict keys $totals] {
        set lines [regexp -all -inline -line "^$name = (\\S*)\$" $text]
        if {[llength $lines] != 2} {
            fail "$corner: expected one line '$name = N' in $log, found [expr {[llength $lines] / 2}]"
        }
        set value [lindex $lines 1]
        if {![string is digit -strict $value]} {
            fail "$corner: unparsable '$name = $value' in $log"
        }
        dict set figures $name $value
        dict incr totals $name $value
    }
    if {[dict get $figures checks] == 0} {
        fail "$corner: no check ran"
    }
    puts [format "%-8s checks %4d  failures %3d  unknown outputs %3d" $corner \
        [dict get $figures checks] [dict get $figures failures] [dict get $figures unknown_outputs]]
}

foreach name {checks unknown_outputs failures} {
    puts "$name = [dict get $totals $name]"
}
