namespace eval reading {
    namespace export load_records bound fit_pwm fit_direct pwm_current \
        direct_current count_time read_current error_of_bound error_pct

    # the logic: a frame with no edge presents 2^19 - 1 counts with direct low
    variable full_count [expr {2**19 - 1}]
    variable latency 2
    variable fclk 20e6
}

# record parsing

proc reading::number {text where name} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text]} {
        error "$where: $name '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {$value != $value || abs($value) > 1e300} {
        error "$where: $name '$text' is out of range"
    }
    return $value
}

proc reading::parse_line {line where} {
    set fields [regexp -all -inline {\S+} $line]
    set kind [lindex $fields 0]
    switch -- $kind {
        pwm    { set names {iph t_start t_edge} }
        direct { set names {iph vcol icol} }
        default { error "$where: unknown record '$kind', expected pwm or direct" }
    }
    if {[llength $fields] != [llength $names] + 1} {
        error "$where: $kind record needs [llength $names] fields\
            ([join $names {, }]), found [expr {[llength $fields] - 1}]"
    }

    # a frame with no edge writes dark in place of its edge time or column current
    set record [dict create kind $kind where $where dark 0]
    foreach name $names text [lrange $fields 1 end] {
        if {$text eq "dark" && $name eq [lindex $names end]} {
            dict set record dark 1
            continue
        }
        dict set record $name [number $text $where $name]
    }
    if {[dict get $record iph] <= 0} {
        error "$where: iph must be positive"
    }

    if {[dict get $record dark]} {
        variable full_count
        variable latency
        variable fclk
        dict set record period [count_time $full_count $latency $fclk]
    } elseif {$kind eq "pwm"} {
        set period [expr {[dict get $record t_edge] - [dict get $record t_start]}]
        if {$period <= 0} {
            error "$where: t_edge is not after t_start (edges swapped?)"
        }
        dict set record period $period
    }
    return $record
}

proc reading::load_records {files} {
    if {[llength $files] == 0} {
        error "no data file given"
    }
    set records {}
    foreach file $files {
        if {[catch {open $file r} channel]} {
            error "$file: cannot read ($channel)"
        }
        set text [read $channel]
        close $channel

        set found 0
        set number 0
        foreach line [split $text \n] {
            incr number
            set hash [string first # $line]
            if {$hash >= 0} {
                set line [string range $line 0 [expr {$hash - 1}]]
            }
            if {[string trim $line] eq ""} {
                continue
            }
            lappend records [parse_line $line "$file:$number"]
            incr found
        }
        if {$found == 0} {
            error "$file: no records"
        }
    }
    return $records
}

proc reading::select {records kind} {
    set selected {}
    foreach record $records {
        if {[dict get $record kind] eq $kind} {
            lappend selected $record
        }
    }
    return $selected
}

# records with an edge, the only ones a fit takes
proc reading::lit {records} {
    set selected {}
    foreach record $records {
        if {![dict get $record dark]} {
            lappend selected $record
        }
    }
    return $selected
}

# bounds and readings

proc reading::bound {kind current} {
    switch -- $kind {
        pwm    { return [expr {0.05 * $current}] }
        direct { return [expr {max(0.05 * $current, 1e-9)}] }
        default { error "unknown reading '$kind'" }
    }
}

proc reading::pwm_current {a b period} {
    return [expr {(1.0 / $period - $b) / $a}]
}

proc reading::direct_current {a b icol} {
    return [expr {$a * $icol + $b}]
}

# The edge is taken at the middle of its clock period: te = (count - latency
# + 0.5) / fclk, for a logic that presents count = floor(te * fclk) + latency.
# The channel logic has latency 2 in this form.
proc reading::count_time {count latency fclk} {
    return [expr {($count - $latency + 0.5) / double($fclk)}]
}

# weighted fits

# Fits y = a * x + b with weights w, about the weighted means to keep the
# sums well conditioned over three decades of current.
proc reading::line_fit {points label} {
    set currents {}
    set total 0.0
    set sum_x 0.0
    set sum_y 0.0
    foreach {x y w current} $points {
        set total [expr {$total + $w}]
        set sum_x [expr {$sum_x + $w * $x}]
        set sum_y [expr {$sum_y + $w * $y}]
        lappend currents $current
    }
    if {[llength [lsort -unique -real $currents]] < 2} {
        error "$label fit needs at least two distinct currents"
    }
    set mean_x [expr {$sum_x / $total}]
    set mean_y [expr {$sum_y / $total}]

    set sxx 0.0
    set sxy 0.0
    foreach {x y w current} $points {
        set dx [expr {$x - $mean_x}]
        set sxx [expr {$sxx + $w * $dx * $dx}]
        set sxy [expr {$sxy + $w * $dx * ($y - $mean_y)}]
    }
    if {$sxx <= 0} {
        error "$label fit is singular"
    }
    set a [expr {$sxy / $sxx}]
    return [list $a [expr {$mean_y - $a * $mean_x}]]
}

proc reading::fit_pwm {records} {
    set points {}
    foreach record [select [lit $records] pwm] {
        set current [dict get $record iph]
        set weight [expr {1.0 / [bound pwm $current] ** 2}]
        lappend points $current [expr {1.0 / [dict get $record period]}] \
            $weight $current
    }
    return [line_fit $points pwm]
}

proc reading::fit_direct {records} {
    set points {}
    foreach record [select [lit $records] direct] {
        set current [dict get $record iph]
        set weight [expr {1.0 / [bound direct $current] ** 2}]
        lappend points [dict get $record icol] $current $weight $current
    }
    return [line_fit $points direct]
}

# errors against the bounds
# constants is a dict with a_pwm, b_pwm, a_dir and b_dir, as the fit writes
# them.

# A dark record reads as the logic presents it, a count of 2^19 - 1 with direct
# low, whichever bench wrote it.
proc reading::read_current {record constants} {
    if {[dict get $record dark]} {
        return [pwm_current [dict get $constants a_pwm] \
            [dict get $constants b_pwm] [dict get $record period]]
    }
    switch -- [dict get $record kind] {
        pwm {
            return [pwm_current [dict get $constants a_pwm] \
                [dict get $constants b_pwm] [dict get $record period]]
        }
        direct {
            return [direct_current [dict get $constants a_dir] \
                [dict get $constants b_dir] [dict get $record icol]]
        }
    }
}

proc reading::worst {records constants measure} {
    if {[llength $records] == 0} {
        error "no records to judge"
    }
    set worst -1.0
    set worst_record {}
    foreach record $records {
        set current [dict get $record iph]
        set error [expr {abs([read_current $record $constants] - $current)}]
        if {$measure eq "bound"} {
            set value [expr {$error / [bound [dict get $record kind] $current]}]
        } else {
            set value [expr {100.0 * $error / $current}]
        }
        if {$value > $worst} {
            set worst $value
            set worst_record $record
        }
    }
    return [list $worst $worst_record]
}

proc reading::error_of_bound {records constants} {
    return [worst $records $constants bound]
}

proc reading::error_pct {records constants} {
    return [worst $records $constants pct]
}
