# figures of a reading bench from the record lines of its ngspice log
# usage: tclsh scripts/bench_post.tcl pwm|direct|startup|channel ?-table? ?-constants FILE?
#            ?-threshold COUNT? ?RUNLOG?
#        tclsh scripts/bench_post.tcl spread ?-constants FILE? RUNLOG...
source [file join [file dirname [info script]] reading.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "bench_post: $message"
    exit 1
}

proc load_constants {file} {
    if {[catch {uplevel #0 [list source $file]} message]} {
        fail "fit constants: $message"
    }
    global fit
    set constants {}
    foreach name {a_pwm b_pwm a_dir b_dir} {
        if {![info exists fit($name)]} {
            fail "fit constants: $file has no $name"
        }
        dict set constants $name $fit($name)
    }
    return $constants
}

# the record lines of a run log, or those of another prefix, without the prefix
proc extract_records {log {prefix record}} {
    if {[catch {open $log r} channel]} {
        fail "cannot read $log"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[regexp "^$prefix (.*)\$" $line -> record]} {
            lappend lines $record
        }
    }
    close $channel
    if {[llength $lines] == 0} {
        fail "$log holds no $prefix lines"
    }
    return $lines
}

# the strict reader takes files, so the record lines pass through a temporary one
proc strict_records {lines} {
    set channel [file tempfile path]
    puts $channel [join $lines \n]
    close $channel
    set status [catch {reading::load_records [list $path]} records]
    file delete $path
    if {$status} {
        fail $records
    }
    return $records
}

proc parse_frame {line where} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 6 || [lindex $fields 0] ne "frame"} {
        fail "$where: expected 'frame iph count direct icol valid', found '$line'"
    }
    set frame {}
    foreach name {iph count direct icol valid} text [lrange $fields 1 end] {
        if {[catch {reading::number $text $where $name} value]} {
            fail $value
        }
        dict set frame $name $value
    }
    return $frame
}

# reading of one channel frame: direct flag chooses the column current, else the count
proc frame_reading {frame constants} {
    if {[dict get $frame direct] > 0.5} {
        return [list direct [reading::direct_current [dict get $constants a_dir] \
            [dict get $constants b_dir] [dict get $frame icol]]]
    }
    set period [reading::count_time [dict get $frame count] $reading::latency $reading::fclk]
    return [list pwm [reading::pwm_current [dict get $constants a_pwm] \
        [dict get $constants b_pwm] $period]]
}

# the threshold the cosim model was built with, unless given
proc load_threshold {file} {
    if {[catch {open $file r} channel]} {
        fail "cannot read the logic's threshold from $file"
    }
    set text [string trim [read $channel]]
    close $channel
    return [parse_threshold $text $file]
}

proc parse_threshold {text where} {
    if {![string is digit -strict $text] || $text == 0} {
        fail "$where: threshold '$text' is not a positive count"
    }
    return [expr {int($text)}]
}

# counts between the frame's count and the threshold, positive on the right side of it;
# frames inside the handover range and dark frames have none
proc threshold_margin {iph count threshold} {
    if {$iph <= 0 || ($iph >= 8e-9 && $iph <= 30e-9)} {
        return {}
    }
    if {$iph < 8e-9} {
        return [expr {int($count) - $threshold}]
    }
    return [expr {$threshold - int($count)}]
}

proc channel_figures {lines constants threshold table} {
    set worst 0.0
    set flags_wrong 0
    set dark_count {}
    set margins {}
    set number 0
    foreach line $lines {
        incr number
        set frame [parse_frame $line "record $number"]
        if {[dict get $frame valid] < 0.5} {
            fail "record $number: valid is low at the read, so the frame has no reading"
        }
        set iph [dict get $frame iph]
        set direct [expr {[dict get $frame direct] > 0.5}]
        if {($iph < 8e-9 && $direct) || ($iph > 30e-9 && !$direct)} {
            incr flags_wrong
        }
        lassign [frame_reading $frame $constants] mode value
        set margin [threshold_margin $iph [dict get $frame count] $threshold]
        if {$margin ne ""} {
            lappend margins $margin
        }
        if {$iph == 0} {
            if {$dark_count eq ""} {
                set dark_count [dict get $frame count]
            }
            set ratio "-"
        } else {
            set ratio [expr {abs($value - $iph) / [reading::bound $mode $iph]}]
            set worst [expr {max($worst, $ratio)}]
        }
        if {$table} {
            puts [format "%-10s count %7d  margin %6s  %-6s  icol %11.4e A  reading %11.4e A  error/bound %s" \
                [format %.3g $iph] [expr {int([dict get $frame count])}] \
                [expr {$margin eq "" ? "-" : $margin}] $mode [dict get $frame icol] $value \
                [expr {$ratio eq "-" ? "-" : [format %.3f $ratio]}]]
        }
    }
    puts "error_of_bound = $worst"
    puts "flag_wrong = $flags_wrong"
    if {[llength $margins] == 0} {
        fail "no frame outside the handover range among the records"
    }
    foreach margin $margins {
        puts "threshold_margin = $margin"
    }
    if {$dark_count eq ""} {
        fail "no dark frame among the records"
    }
    puts "dark_count = [expr {int($dark_count)}]"
}

proc parse_kick {line where} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 3 || [lindex $fields 0] ne "after"} {
        fail "$where: expected 'after iph excursion', found '$line'"
    }
    foreach name {iph excursion} text [lrange $fields 1 end] {
        if {[catch {reading::number $text $where $name} value]} {
            fail $value
        }
        set $name $value
    }
    if {$excursion < 0} {
        fail "$where: excursion $excursion is negative"
    }
    return [list $iph $excursion]
}

# largest vrst excursion over the resets, one after each frame and in the frames' order
proc kick_figures {lines kicks} {
    if {[llength $kicks] != [llength $lines]} {
        fail "[llength $kicks] kick lines for [llength $lines] frames"
    }
    set worst -1.0
    set number 0
    foreach line $lines kick $kicks {
        incr number
        set frame [parse_frame $line "record $number"]
        lassign [parse_kick $kick "kick $number"] iph excursion
        if {$iph != [dict get $frame iph]} {
            fail "kick $number: after a $iph A frame, but frame $number is [dict get $frame iph] A"
        }
        if {$excursion > $worst} {
            set worst $excursion
            set worst_iph $iph
        }
    }
    puts [format "vrst_kick_mv = %.2f" [expr {$worst * 1e3}]]
    puts [format "vrst_kick_after_na = %g" [expr {$worst_iph * 1e9}]]
}

# spread of the direct reading error over mismatch samples, grouped by light and column level
proc spread_figures {logs constants} {
    set groups [dict create]
    foreach log $logs {
        set records [strict_records [extract_records $log]]
        foreach record $records {
            if {[dict get $record kind] ne "direct"} {
                fail "$log: spread takes direct records only"
            }
            set iph [dict get $record iph]
            set error [expr {[reading::read_current $record $constants] - $iph}]
            dict lappend groups [list $iph [dict get $record vcol]] $error
        }
    }
    puts [format "%-8s %-6s %7s %9s %9s %9s %6s" iph vcol samples mean_nA sigma_nA worst_nA over]
    foreach key [lsort -real -index 0 [dict keys $groups]] {
        lassign $key iph vcol
        set errors [dict get $groups $key]
        set count [llength $errors]
        set mean [expr {[tcl::mathop::+ {*}$errors] / $count}]
        set square 0.0
        set worst 0.0
        set over 0
        foreach error $errors {
            set square [expr {$square + ($error - $mean) ** 2}]
            if {abs($error) > abs($worst)} {
                set worst $error
            }
            if {abs($error) > [reading::bound direct $iph]} {
                incr over
            }
        }
        set sigma [expr {$count > 1 ? sqrt($square / ($count - 1)) : 0.0}]
        puts [format "%-8.3g %-6.3g %7d %9.3f %9.3f %9.3f %6d" $iph $vcol $count \
            [expr {$mean * 1e9}] [expr {$sigma * 1e9}] [expr {$worst * 1e9}] $over]
    }
}

set arguments $argv
set kind [lindex $arguments 0]
set table [expr {"-table" in $arguments}]
set arguments [lsearch -all -inline -not -exact [lrange $arguments 1 end] -table]
set constants_file [file join $root fit constants.tcl]
if {[set index [lsearch -exact $arguments -constants]] >= 0} {
    set constants_file [lindex $arguments [expr {$index + 1}]]
    set arguments [lreplace $arguments $index [expr {$index + 1}]]
}
set threshold {}
if {[set index [lsearch -exact $arguments -threshold]] >= 0} {
    set threshold [parse_threshold [lindex $arguments [expr {$index + 1}]] -threshold]
    set arguments [lreplace $arguments $index [expr {$index + 1}]]
}
if {$kind eq "spread"} {
    if {[llength $arguments] == 0} {
        fail "spread needs at least one run log"
    }
    spread_figures $arguments [load_constants $constants_file]
    exit 0
}
if {[llength $arguments] > 1} {
    fail "one run log at a time, found [llength $arguments]"
} elseif {[llength $arguments] == 1} {
    set log [lindex $arguments 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "usage: tclsh scripts/bench_post.tcl pwm|direct|startup|channel ?-table? ?-constants FILE? ?-threshold COUNT? ?RUNLOG?"
}

set constants [load_constants $constants_file]
set lines [extract_records $log]

switch -- $kind {
    pwm - direct {
        set records [strict_records $lines]
        if {[llength [reading::select $records $kind]] != [llength $records]} {
            fail "$log: records of another kind than $kind"
        }
        if {$table} {
            foreach record $records {
                set value [reading::read_current $record $constants]
                puts [format "%-10s reading %11.4e A  error %+.3f %%" [format %.3g [dict get $record iph]] \
                    $value [expr {100.0 * ($value / [dict get $record iph] - 1)}]]
            }
        }
        lassign [reading::error_of_bound $records $constants] worst
        puts "error_of_bound = $worst"
        if {$kind eq "pwm"} {
            lassign [reading::error_pct $records $constants] worst_pct
            puts "error_pct = $worst_pct"
        }
    }
    startup {
        set records [strict_records $lines]
        foreach kind {pwm direct} {
            if {[llength [reading::select $records $kind]] == 0} {
                fail "$log: no $kind first frame"
            }
        }
        lassign [reading::error_of_bound $records $constants] worst
        puts "error_of_bound = $worst"
    }
    channel {
        if {$threshold eq ""} {
            set threshold [load_threshold [file join $root build cosim threshold]]
        }
        channel_figures $lines $constants $threshold $table
        kick_figures $lines [extract_records $log kick]
    }
    default {
        fail "unknown bench kind '$kind'"
    }
}
