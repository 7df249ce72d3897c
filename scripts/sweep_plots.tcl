# datasheet plots from the sweep's tables, drawn as SVG and converted to PNG by magick
# usage: tclsh scripts/sweep_plots.tcl SWEEPDIR DOCDIR
set here [file dirname [file normalize [info script]]]
source [file join $here reading.tcl]

lassign $argv data doc
if {$doc eq ""} {
    puts stderr "usage: tclsh scripts/sweep_plots.tcl SWEEPDIR DOCDIR"
    exit 1
}

proc fail {message} {
    puts stderr "sweep_plots: $message"
    exit 1
}

if {[catch {exec magick -version} version] || ![string match "*ImageMagick*" $version]} {
    fail "magick (ImageMagick) is not installed, so no plot can be converted"
}

set corners {tt ss_cold ff_hot}
set colors {tt #1f5fa8 ss_cold #2a8c3a ff_hot #c8322b}
set font {font-family="DejaVu Sans"}

# table reading

proc read_table {file columns} {
    if {![file exists $file]} {
        fail "$file is missing; run make sweep first"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set rows {}
    set revision {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {from the run of revision (\S+)} $line -> found]} {
            set revision $found
        }
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail "$file:$number: expected $columns columns, found '$line'"
        }
        lappend rows $fields
    }
    if {$revision eq ""} {
        fail "$file names no run"
    }
    global run
    if {![info exists run]} {
        set run $revision
    } elseif {$revision ne $run} {
        fail "$file is from the run of revision $revision, the other tables from $run"
    }
    return [list $revision $rows]
}

proc number {text where} {
    if {[catch {reading::number $text $where value} value]} {
        fail $value
    }
    return $value
}

# drawing

proc svg_begin {width height} {
    global svg
    set svg [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\">" \
        "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"]
}

proc emit {element} {
    global svg
    lappend svg $element
}

# magick's own SVG renderer paints a line in its fill colour, so both are given
proc line {x1 y1 x2 y2 color {width 1}} {
    emit [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="%s" fill="%s" stroke-width="%s"/>} \
        $x1 $y1 $x2 $y2 $color $color $width]
}

proc text {x y content {anchor start} {size 12}} {
    global font
    set content [string map {& &amp; < &lt; > &gt;} $content]
    emit [format {<text x="%.1f" y="%.1f" %s font-size="%s" text-anchor="%s">%s</text>} \
        $x $y $font $size $anchor $content]
}

# magick's own SVG renderer draws no unfilled polyline or path, so curves are drawn
# as single line segments, and a dashed curve leaves out every other run of them
proc curve {panel points color {width 1.5} {dash 0}} {
    set previous {}
    set index 0
    foreach {x y} $points {
        set here [place $panel $x $y]
        if {![inside $panel $y]} {
            set here {}
        }
        if {$previous ne "" && $here ne "" && ($dash == 0 || ($index / $dash) % 2 == 0)} {
            line {*}$previous {*}$here $color $width
        }
        set previous $here
        incr index
    }
}

proc marker {panel x y shape color} {
    dot {*}[place $panel $x $y] $shape $color
}

proc dot {px py shape color} {
    switch -- $shape {
        circle { emit [format {<circle cx="%.1f" cy="%.1f" r="3.2" fill="%s"/>} $px $py $color] }
        square { emit [format {<rect x="%.1f" y="%.1f" width="6" height="6" fill="%s"/>} \
            [expr {$px - 3}] [expr {$py - 3}] $color] }
        cross {
            line [expr {$px - 3.5}] [expr {$py - 3.5}] [expr {$px + 3.5}] [expr {$py + 3.5}] $color 1.6
            line [expr {$px - 3.5}] [expr {$py + 3.5}] [expr {$px + 3.5}] [expr {$py - 3.5}] $color 1.6
        }
    }
}

# a panel is a dict of its frame in pixels and its axes, log or linear
proc panel {left top width height xmin xmax ymin ymax xlog ylog} {
    return [dict create left $left top $top width $width height $height \
        xmin $xmin xmax $xmax ymin $ymin ymax $ymax xlog $xlog ylog $ylog]
}

proc scale {value min max log} {
    if {$log} {
        return [expr {(log10($value) - log10($min)) / (log10($max) - log10($min))}]
    }
    return [expr {($value - $min) / double($max - $min)}]
}

proc inside {panel y} {
    set fraction [scale $y [dict get $panel ymin] [dict get $panel ymax] [dict get $panel ylog]]
    return [expr {$fraction >= -1e-9 && $fraction <= 1 + 1e-9}]
}

proc place {panel x y} {
    dict with panel {
        set fx [scale $x $xmin $xmax $xlog]
        set fy [scale $y $ymin $ymax $ylog]
        return [list [expr {$left + $fx * $width}] [expr {$top + (1 - $fy) * $height}]]
    }
}

proc engineering {value unit} {
    foreach {factor prefix} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 µ 1e-9 n 1e-12 p 1e-15 f} {
        if {abs($value) >= $factor * 0.999} {
            return "[format %g [expr {$value / $factor}]] $prefix$unit"
        }
    }
    return "0 $unit"
}

proc ticks {min max log step} {
    set values {}
    if {$log} {
        for {set exponent [expr {int(floor(log10($min) + 1e-9))}]} {$exponent <= int(ceil(log10($max) - 1e-9))} {incr exponent} {
            lappend values [expr {10.0 ** $exponent}]
        }
    } else {
        for {set value $min} {$value <= $max + 1e-9} {set value [expr {$value + $step}]} {
            lappend values $value
        }
    }
    return $values
}

proc frame {panel xlabel ylabel xunit yunit ystep {xstep 1}} {
    dict with panel {}
    set right [expr {$left + $width}]
    set bottom [expr {$top + $height}]
    foreach value [ticks $xmin $xmax $xlog $xstep] {
        lassign [place $panel $value $ymin] x
        line $x $top $x $bottom #d8d8d8
        text $x [expr {$bottom + 16}] [engineering $value $xunit] middle 11
        if {$xlog && $value < $xmax} {
            foreach minor {2 3 4 5 6 7 8 9} {
                lassign [place $panel [expr {$value * $minor}] $ymin] x
                line $x [expr {$bottom - 4}] $x $bottom #808080
            }
        }
    }
    foreach value [ticks $ymin $ymax $ylog $ystep] {
        lassign [place $panel $xmin $value] - y
        line $left $y $right $y #d8d8d8
        set label [expr {$yunit eq "" ? [format %g $value] : [engineering $value $yunit]}]
        text [expr {$left - 6}] [expr {$y + 4}] $label end 11
    }
    foreach {x1 y1 x2 y2} [list $left $top $right $top $right $top $right $bottom \
            $right $bottom $left $bottom $left $bottom $left $top] {
        line $x1 $y1 $x2 $y2 #202020
    }
    text [expr {$left + $width / 2.0}] [expr {$bottom + 34}] $xlabel middle 12
    text $left [expr {$top - 8}] $ylabel start 12
}

proc legend {x y entries} {
    foreach entry $entries {
        lassign $entry color kind label
        switch -- $kind {
            line   { line $x [expr {$y - 4}] [expr {$x + 22}] [expr {$y - 4}] $color 1.8 }
            dashed {
                line $x [expr {$y - 4}] [expr {$x + 8}] [expr {$y - 4}] $color 1.8
                line [expr {$x + 14}] [expr {$y - 4}] [expr {$x + 22}] [expr {$y - 4}] $color 1.8
            }
            thin   { line $x [expr {$y - 4}] [expr {$x + 22}] [expr {$y - 4}] $color 1 }
            default { dot [expr {$x + 11}] [expr {$y - 4}] $kind $color }
        }
        text [expr {$x + 28}] $y $label start 11
        set y [expr {$y + 16}]
    }
}

proc svg_write {name} {
    global svg doc data
    lappend svg "</svg>"
    set svg_file [file join $data $name.svg]
    set channel [open $svg_file w]
    puts $channel [join $svg \n]
    close $channel
    set png [file join $doc $name.png]
    if {[catch {exec magick $svg_file -strip -colors 48 PNG8:$png} message]} {
        fail "magick could not convert $svg_file: $message"
    }
    puts "sweep_plots: $png, [file size $png] bytes"
}

proc caption {width title revision} {
    text [expr {$width / 2.0}] 22 $title middle 14
    text [expr {$width / 2.0}] 40 "generated by make plots from the make sweep run of revision $revision, extracted core" middle 11
}

# data

set revision {}
set failed 0
foreach corner $corners {
    lassign [read_table [file join $data pwm_$corner.dat] 6] revision rows
    set pwm($corner) {}
    foreach row $rows {
        lassign $row current period value error ratio status
        if {$status ne "ok"} {
            incr failed
            continue
        }
        lappend pwm($corner) [number $current pwm] [number $value pwm] [number $error pwm]
    }
    lassign [read_table [file join $data direct_$corner.dat] 7] revision rows
    foreach vcol {0.5 2.5} {
        set direct($corner,$vcol) {}
    }
    foreach row $rows {
        lassign $row current vcol icol value error ratio status
        if {$status ne "ok"} {
            incr failed
            continue
        }
        set current [number $current direct]
        lappend direct($corner,$vcol) $current [number $value direct] \
            [expr {100.0 * [number $error direct] / $current}]
    }
}
set lost [expr {$failed ? "$failed points failed and are not drawn, see the tables" : ""}]

proc column {triples index} {
    set points {}
    foreach {current value error} $triples {
        lappend points $current [lindex [list $current $value $error] $index]
    }
    return $points
}

# transfer
svg_begin 980 560
caption 980 "Reading against input, PWM and direct mode" $revision
set plot [panel 90 75 640 405 1e-12 1e-4 1e-12 1e-4 1 1]
frame $plot "input current" "reading" A A 0
curve $plot {1e-12 1e-12 1e-4 1e-4} #a0a0a0 1 4
foreach corner $corners {
    set color [dict get $colors $corner]
    curve $plot [column $pwm($corner) 1] $color 1.2
    foreach {x y} [column $pwm($corner) 1] { marker $plot $x $y circle $color }
    foreach vcol {0.5 2.5} shape {square cross} {
        curve $plot [column $direct($corner,$vcol) 1] $color 1.2
        foreach {x y} [column $direct($corner,$vcol) 1] { marker $plot $x $y $shape $color }
    }
}
legend 750 95 [list {#1f5fa8 line tt} {#2a8c3a line ss_cold} {#c8322b line ff_hot} \
    {#404040 circle "PWM, 1/T"} {#404040 square "direct, column at 0.5 V"} \
    {#404040 cross "direct, column at 2.5 V"} {#a0a0a0 dashed "reading = input"}]
text 90 525 "At this scale the three corners lie on one another; the error plot separates them." start 11
text 90 545 $lost start 11
svg_write sweep_transfer

# reading error with the limits
svg_begin 980 560
caption 980 "Reading error against input, with the limits" $revision
set plot [panel 90 75 640 405 1e-12 1e-4 -15 15 1 0]
frame $plot "input current" "reading error (% of reading)" A "" 5
set upper {}
set lower {}
foreach current {20e-12 30e-9} {
    lappend upper $current 5
    lappend lower $current -5
}
curve $plot $upper #303030 1.2
curve $plot $lower #303030 1.2
set upper {}
set lower {}
for {set step 0} {$step <= 60} {incr step} {
    set current [expr {8e-9 * 10 ** ($step / 60.0 * log10(10e-6 / 8e-9))}]
    set limit [expr {100.0 * [reading::bound direct $current] / $current}]
    lappend upper $current $limit
    lappend lower $current [expr {-$limit}]
}
curve $plot $upper #a0a0a0 1.8
curve $plot $lower #a0a0a0 1.8
foreach corner $corners {
    set color [dict get $colors $corner]
    curve $plot [column $pwm($corner) 2] $color 1.2
    foreach {x y} [column $pwm($corner) 2] { marker $plot $x $y circle $color }
    foreach vcol {0.5 2.5} shape {square cross} {
        curve $plot [column $direct($corner,$vcol) 2] $color 1.2
        foreach {x y} [column $direct($corner,$vcol) 2] { marker $plot $x $y $shape $color }
    }
}
legend 750 95 [list {#1f5fa8 line tt} {#2a8c3a line ss_cold} {#c8322b line ff_hot} \
    {#404040 circle "PWM"} {#404040 square "direct, column at 0.5 V"} \
    {#404040 cross "direct, column at 2.5 V"} {#303030 thin "PWM limit, 5 %"} \
    {#a0a0a0 line "direct limit, 5 % or 1 nA"}]
text 90 540 $lost start 11
svg_write sweep_error

# loop gain and phase
proc loop_plot {name title currents vcol} {
    global data doc corners colors revision
    svg_begin 760 700
    caption 760 $title $revision
    set curves {}
    set gain_min 0
    set gain_max 0
    set phase_min 0
    foreach corner $corners {
        foreach current $currents {
            set file [file join $data curves [string map {. p} "${name}_${corner}_$current$vcol"].dat]
            lassign [read_table $file 3] found rows
            set gain {}
            set phase {}
            foreach row $rows {
                lassign $row frequency g p
                lappend gain [number $frequency $file] [number $g $file]
                lappend phase $frequency [number $p $file]
                set gain_min [expr {min($gain_min, $g)}]
                set gain_max [expr {max($gain_max, $g)}]
                set phase_min [expr {min($phase_min, $p)}]
            }
            lappend curves $corner $current $gain $phase
        }
    }
    set gain_min [expr {max(-80, 20 * floor($gain_min / 20))}]
    set gain_max [expr {20 * ceil($gain_max / 20)}]
    set phase_min [expr {max(-540, 90 * floor($phase_min / 90))}]
    set upper [panel 90 75 640 255 100 1e9 $gain_min $gain_max 1 0]
    set lower [panel 90 400 640 235 100 1e9 $phase_min 0 1 0]
    frame $upper "" "loop gain (dB)" Hz "" 20
    frame $lower "frequency" "phase (deg)" Hz "" [expr {$phase_min < -180 ? 90 : 45}]
    curve $upper [list 100 0 1e9 0] #202020 1
    curve $lower [list 100 -180 1e9 -180] #202020 1
    foreach {corner current gain phase} $curves {
        set dash [expr {$current eq [lindex $currents 0] ? 0 : 5}]
        curve $upper $gain [dict get $colors $corner] 1.5 $dash
        curve $lower $phase [dict get $colors $corner] 1.5 $dash
    }
    set entries [list {#1f5fa8 line tt} {#2a8c3a line ss_cold} {#c8322b line ff_hot}]
    foreach current $currents kind {line dashed} {
        lappend entries [list #404040 $kind "[string map {u " µA" n " nA"} $current] into pd"]
    }
    legend 580 95 $entries
    if {$vcol ne ""} {
        text 90 680 "column at [string range $vcol 1 end] V" start 11
    }
    svg_write sweep_loop_$name
}

loop_plot mirror "Mirror loop gain and phase, direct mode" {30n 10u} _0.5
loop_plot fvf "FVF loop gain and phase, direct mode" {8n 10u} ""
