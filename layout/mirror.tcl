# regulated mirror with the sampled sink, drawn with the kit's device generators (um)

set root [file dirname [file dirname [file normalize [info script]]]]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A MOS device from the kit's generator, placed by the centre of its first gate.
# w is the width of one finger. side is the gate contacts' side (top, bottom, or
# none for contacts drawn here below the device); the source and drain strips are
# free on the other side. Fingers share their strips, so a row of nf fingers has
# nf + 1 strips. options go to the generator as they are. Returns a dict of positions.
proc mos {name type gx gy w l side {nf 1} {options {}}} {
    switch $side {
        top {set contacts {topc 1 botc 0}}
        bottom {set contacts {topc 0 botc 1}}
        none {set contacts {topc 0 botc 0}}
    }
    if {$type eq "nmos"} {
        set halfx [expr {$l / 2.0 + 0.34}]
        if {$side ne "bottom"} {
            set low [expr {$w / 2.0 + 0.18}]
        } else {
            set low [expr {$w / 2.0 + 0.37}]
        }
    } else {
        set halfx [expr {$l / 2.0 + 0.96}]
        set low [expr {$w / 2.0 + 0.62}]
    }
    set x1 [expr {$gx - $halfx}]
    set y1 [expr {$gy - $low}]
    box values ${x1}um ${y1}um ${x1}um ${y1}um
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf {*}$contacts {*}$options

    # the placement rules above are the generator's; stop if it drew otherwise
    select cell $name
    set placed [box values]
    select clear
    if {abs([lindex $placed 0] - $x1) > 0.003 || abs([lindex $placed 1] - $y1) > 0.003} {
        error "$name placed at $placed, expected $x1 $y1"
    }

    set pitch [expr {$l + 0.38}]
    set offset [expr {$l / 2.0 + 0.19}]
    set gates {}
    set strips [list [expr {$gx - $offset}]]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$gx + $k * $pitch}]
        lappend gates $x
        lappend strips [expr {$x + $offset}]
    }
    switch $side {
        top {set pad [expr {$gy + $w / 2.0 + 0.22}]}
        bottom {set pad [expr {$gy - $w / 2.0 - 0.22}]}
        none {set pad [expr {$gy - $w / 2.0 - 0.4}]}
    }
    return [dict create gates $gates strips $strips \
        left [lindex $strips 0] right [lindex $strips end] gate $gx \
        pad $pad low [expr {$gy - $w / 2.0}] high [expr {$gy + $w / 2.0}] centre $gy \
        padhalf [expr {$l / 2.0 - 0.11}]]
}

# metal1 from the middle of strip k out to y, so that it overlaps the generator's strip
proc exit_strip {device k y} {
    set x [strip $device $k]
    set centre [dict get $device centre]
    rect metal1 [expr {$x - 0.15}] [expr {min($centre, $y)}] [expr {$x + 0.15}] [expr {max($centre, $y)}]
}

# metal2 grown along a narrow device's strip to its minimum area
proc grow_rail {device k y} {
    set x [strip $device $k]
    set centre [dict get $device centre]
    rect metal2 [expr {$x - 0.1}] [expr {min($centre, $y)}] [expr {$x + 0.1}] [expr {max($centre, $y)}]
}

proc strip {device k} {
    lindex [dict get $device strips] $k
}

proc gate {device k} {
    lindex [dict get $device gates] $k
}

# The generator's gate contact on a 0.3 um finger of 0.45 um lies 0.17 um from
# the strips' metal1 (M1.b), so such gates are contacted here, further out.
proc gate_contact {device k} {
    set x [gate $device $k]
    set y [dict get $device pad]
    set half [expr {[dict get $device padhalf] + 0.11}]
    rect poly [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [dict get $device low]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    via 1 $x $y
}

# one cut of via N (1 to 4) between metalN and metalN+1 at x y
proc via {n x y} {
    set lower metal$n
    set upper metal[expr {$n + 1}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a stack of vias from metal`from` up to metal`to` at x y, middle metals grown to their minimum area
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from} {
            island metal$n $x $y
        }
    }
}

# via2 onto a generator's source or drain strip, which is as wide as the cut
proc strip_via {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a via stack's middle metal, grown to its minimum area
proc island {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# wires 0.3 wide along x or along y, centred on the given track
proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# substrate tie (p+ in the substrate) or well tie (n+ in the nwell), with metal1 over it
proc tie {type x1 y1 x2 y2} {
    if {$type eq "substrate"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    rect metal1 $x1 $y1 $x2 $y2
}

# guard ring of ties 0.5 wide, outer edge given
proc ring {type x1 y1 x2 y2} {
    tie $type $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tie $type $x1 [expr {$y2 - 0.5}] $x2 $y2
    tie $type $x1 [expr {$y1 + 0.5}] [expr {$x1 + 0.5}] [expr {$y2 - 0.5}]
    tie $type [expr {$x2 - 0.5}] [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]
}

proc pin {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port $name make $index
    port $name class inout
    port $name use signal
}

proc finish {cell} {
    global root
    select top cell
    set out [file join $root build layout]
    file mkdir $out
    cd $out
    writeall force
    gds write $cell.gds
    drc catchup
    drc check
    drc catchup
    puts "$cell magic drc: [drc list count total]"
}

load mirror -silent
box values 0 0 0 0

# sampled sink: substrate ties and the vss spine on the left
set tie_end 54.5
tie substrate 0.5 0.0 $tie_end 0.5
tie substrate 0.5 6.0 $tie_end 6.5
tie substrate 0.5 11.6 $tie_end 12.1
tie substrate 0.5 0.5 1.0 11.6

# fixed half (gates on nbias) below the held half (gates on hold), five 10 um gates
# in series in each row, vss on the left strip and sink_mid on the right
set sink_x 7.4
set mbf [mos MBF nmos $sink_x 3.0 2 10 top 5]
set mbh [mos MBH nmos $sink_x 9.0 2 10 top 5]
exit_strip $mbf 0 0.25
exit_strip $mbh 0 6.25
set bar_left [expr {[gate $mbf 0] - [dict get $mbf padhalf]}]
set bar_right [expr {[gate $mbf 4] + [dict get $mbf padhalf]}]
set nbias_pad [dict get $mbf pad]
set hold_pad [dict get $mbh pad]
rect metal2 1.15 $nbias_pad $bar_right [expr {$nbias_pad + 0.5}]
set nbias_y [expr {$nbias_pad + 0.25}]
set hold_y [expr {$hold_pad + 0.25}]

# sink cascode MCS, gate pad below, beside the fixed half
set mcs [mos MCS nmos 56.9 3.0 4 0.5 bottom]
set sink_mid [strip $mbf 5]
rect metal1 [expr {$sink_mid - 0.15}] 2.7 [expr {[dict get $mcs left] + 0.15}] 3.3
strip_via $sink_mid 3.0
strip_via $sink_mid 9.0
vwire metal3 $sink_mid 3.0 9.0

# sample switch MSW, its dummy MSD and the pre-charge switch MPC in one diffusion:
# w, sample, hold, sample_b, hold, charge, nbias
# The strips get no via1, so no metal2 of w stands beside metal2 of hold.
set switch [mos MSW nmos 58.6 9.2 0.3 0.45 none 3 {viasrc 0 viadrn 0}]

# w: MCS drain to the sample switch
# The riser from above lands on the drain strip 2 um below the hold bar, to keep its
# via stack away from the bar.
set w_riser [dict get $mcs gate]
set w_track [dict get $switch centre]
set w_landing 7.9
exit_strip $mcs 1 [expr {$w_track + 0.15}]
hwire metal1 [strip $mcs 1] [strip $switch 0] $w_track

# hold: both inner strips, the held half's gate bar, then up to the capacitor
set hold_x [gate $switch 1]
rect metal1 [expr {[strip $switch 1] - 0.15}] [dict get $switch centre] [expr {[strip $switch 2] + 0.15}] 10.7
via 1 $hold_x $hold_y
rect metal2 $bar_left $hold_pad [expr {$hold_x + 0.15}] [expr {$hold_pad + 0.5}]
set hold_stack_y 12.85
vwire metal2 $hold_x $hold_y $hold_stack_y
stack 2 5 $hold_x $hold_stack_y

# nbias: pre-charge source, round the switch to the fixed half's gate bar
set nbias_x [strip $switch 3]
exit_strip $switch 3 9.9
stack 1 3 $nbias_x 9.75
hwire metal3 $nbias_x 61.2 9.75
vwire metal3 61.2 9.75 7.3
via 3 61.2 7.3
hwire metal4 61.2 53.5 7.3
via 3 53.5 7.3
vwire metal3 53.5 7.3 $nbias_y
via 2 53.5 $nbias_y

# switch gates run down to their pins at the bottom edge
foreach k {0 1 2} {
    gate_contact $switch $k
    set x [gate $switch $k]
    rect metal2 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] [dict get $switch pad]
}

# vss shields round the hold bar, tied down to the top substrate tie: metal3 over the
# bar and the held half's gates, metal2 beside the bar
# Magic's extraction couples lines several um away to these gates unless a plane
# between shields them, so the metal3 covers the gates as far as sink_mid allows.
rect metal3 2.3 [expr {$hold_pad - 0.15}] 58.8 12.1
rect metal3 2.3 7.95 [expr {$sink_mid - 0.41}] 12.1
rect metal2 2.3 [expr {$hold_pad + 1.4}] 59.0 11.9
foreach x {10.0 30.0} {
    stack 1 3 $x 11.85
}

# vss between w and hold at the switch: metal2 under the bar, a metal1 wall between
# the w and hold strips
set wall_x [gate $switch 0]
set wall_y [expr {$hold_pad - 0.47}]
hwire metal2 55.15 58.2 $wall_y
via 2 55.3 $wall_y
rect metal3 55.15 $wall_y 55.45 [expr {$hold_pad - 0.15}]
via 1 58.2 $wall_y
rect metal1 58.2 [expr {$wall_y - 0.15}] [expr {$wall_x + 0.085}] [expr {$wall_y + 0.15}]
rect metal1 [expr {$wall_x - 0.085}] [expr {[dict get $switch pad] + 0.33}] [expr {$wall_x + 0.085}] $wall_y

# hold capacitor, bottom plate (metal5) on vss, top plate (TopMetal1) on hold
# The generator's bottom plate reaches 0.6 um past the MIM on each side. The plate's
# right edge is kept in line with the nbias route at the switches, so the cell is no
# wider than the sink and the hold strip below still lands on the top plate.
set cap_size 18.5
set cap_plate [expr {$cap_size + 1.2}]
set cap_x [expr {61.35 - $cap_plate}]
set cap_y 14.0
box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
magic::gencell sg13g2::cap_cmim CH w $cap_size l $cap_size
rect metal5 [expr {$hold_x - 0.88}] 11.95 [expr {$hold_x + 0.87}] 13.75
rect via5 [expr {$hold_x - 0.31}] [expr {$hold_stack_y - 0.31}] [expr {$hold_x + 0.31}] [expr {$hold_stack_y + 0.31}]
rect metal6 [expr {$hold_x - 0.9}] 11.95 [expr {$hold_x + 0.9}] 16.0
set cap_vss_x 50.0
stack 1 5 $cap_vss_x 11.85
rect metal5 [expr {$cap_vss_x - 0.5}] 11.6 [expr {$cap_vss_x + 0.5}] [expr {$cap_y + 0.5}]

# Lines beside the capacitor see its top plate: a vss wall in metal4 between w and the
# hold stack, and the bottom plate carried on over col and connect.
rect metal4 57.9 7.75 58.2 13.6
via 3 58.05 10.6
via 4 58.05 13.3
rect metal5 35.8 $cap_y $cap_x [expr {$cap_y + $cap_plate}]

# metal5 vss round the hold island
rect metal5 51.0 8.9 61.35 11.7
rect metal5 51.0 11.7 58.3 $cap_y
rect metal5 60.55 11.7 61.35 $cap_y

# TopMetal2 plate on vss over CH and the switch corner, against lines of an array
# and light, fed from the bottom plate through a TopMetal1 pad left of CH
rect metal6 37.0 22.0 40.8 24.0
rect via5 39.86 22.69 40.48 23.31
rect via6 37.05 22.05 38.95 23.95
rect metal7 36.5 7.0 61.35 34.5

# no fill under the plate
rect fillblock 36.5 7.0 61.35 34.5

# slew boost and column switch nmos: MKN, MB, MSN above the top tie
set mkn [mos MKN nmos 7.0 14.0 0.3 10 top]
set mb [mos MB nmos 24.0 14.0 1 1 top]
set msn [mos MSN nmos 35.9 14.2 2 0.45 bottom]
exit_strip $mkn 1 11.85
exit_strip $mb 0 11.85
grow_rail $mkn 1 13.3

# well and its guard ring
set well_x1 0.0
set well_x2 38.5
set well_y1 16.5
set well_y2 51.0
rect nwell $well_x1 $well_y1 $well_x2 $well_y2
ring well [expr {$well_x1 + 0.65}] [expr {$well_y1 + 0.65}] [expr {$well_x2 - 0.65}] [expr {$well_y2 - 0.65}]
set ring_bottom [expr {$well_y1 + 0.9}]
set ring_top [expr {$well_y2 - 0.9}]
set middle_y 33.55
tie well 0.65 [expr {$middle_y - 0.25}] [expr {$well_x2 - 0.65}] [expr {$middle_y + 0.25}]

# mirror pair M2 (A, drain x) and M3 (B, drain z), 14 um fingers crossed in two rows
# between shorted dummies: D A A B B D below, D B B A A D above
set pair_x 6.36
set row1 [mos PAIR_LOWER pmos $pair_x 25.6 14 2.8 bottom 6]
set row2 [mos PAIR_UPPER pmos $pair_x 41.5 14 2.8 top 6]

# vdd strips to the middle tie, dummy gates to the ring
foreach k {0 1 3 5 6} {
    exit_strip $row1 $k $middle_y
    exit_strip $row2 $k $middle_y
}
foreach k {0 5} outer {0 6} {
    set x [strip $row1 $outer]
    set g [gate $row1 $k]
    rect metal1 [expr {min($x, $g) - 0.15}] $ring_bottom [expr {max($x, $g) + 0.15}] [expr {[dict get $row1 low] + 0.4}]
    rect metal1 [expr {$g - 1.0}] $ring_bottom [expr {$g + 1.0}] [dict get $row1 pad]
    set x [strip $row2 $outer]
    set g [gate $row2 $k]
    rect metal1 [expr {min($x, $g) - 0.15}] [expr {[dict get $row2 high] - 0.4}] [expr {max($x, $g) + 0.15}] $ring_top
    rect metal1 [expr {$g - 1.0}] [dict get $row2 pad] [expr {$g + 1.0}] $ring_top
}

# y: gate bars on both rows, joined by a riser on the right of the pair
set pad1 [dict get $row1 pad]
set pad2 [dict get $row2 pad]
set padhalf [dict get $row1 padhalf]
rect metal2 [expr {[gate $row1 1] - $padhalf}] [expr {$pad1 - 0.5}] [expr {[gate $row1 4] + $padhalf}] $pad1
rect metal2 [expr {[gate $row2 1] - $padhalf}] $pad2 [expr {[gate $row2 4] + $padhalf}] [expr {$pad2 + 0.5}]
set y_riser 25.0
set y_row1 [expr {$pad1 - 0.25}]
set y_row2 [expr {$pad2 + 0.25}]
via 2 [gate $row1 4] $y_row1
via 2 [gate $row2 4] $y_row2
hwire metal3 [gate $row1 4] $y_riser $y_row1
hwire metal3 [gate $row2 4] $y_riser $y_row2
vwire metal3 $y_riser 13.2 $well_y2

# x: row 1 strip 2 and row 2 strip 4 on a metal3 bus under the middle tie
set x_bus 32.3
set x_riser 2.5
strip_via [strip $row1 2] $x_bus
strip_via [strip $row2 4] 34.8
vwire metal3 [strip $row2 4] 34.8 $x_bus
hwire metal3 $x_riser [strip $row2 4] $x_bus

# z: row 1 strip 4 and row 2 strip 2 on a metal4 bus over the middle tie, out to M4
set z_bus 34.8
set z_riser 26.16
foreach x [list [strip $row1 4] [strip $row2 2]] y {31.5 34.8} {
    strip_via $x $y
    via 3 $x $y
    island metal3 $x $y
    vwire metal4 $x $y $z_bus
}
hwire metal4 [strip $row2 2] $z_riser $z_bus

# cascode M4 (z on the even strips, w on the odd) and column switch pmos MSP (w, col), gates up
set m4 [mos M4 pmos 26.6 23.5 10 0.5 top 8]
set msp [mos MSP pmos 35.9 22.5 8 0.45 top]
foreach k {0 2 4 6 8} {
    strip_via [strip $m4 $k] 20.0
}
hwire metal3 [strip $m4 0] [strip $m4 8] 20.0
via 3 $z_riser 20.0
vwire metal4 $z_riser 20.0 $well_y2

# reg: M4 gate bar, out at the top edge
set m4_pad [dict get $m4 pad]
rect metal2 [expr {[gate $m4 0] - 0.14}] $m4_pad [expr {[gate $m4 7] + 0.14}] [expr {$m4_pad + 0.5}]
set reg_x [strip $m4 1]
via 2 $reg_x [expr {$m4_pad + 0.25}]
vwire metal3 $reg_x [expr {$m4_pad + 0.25}] $well_y2

# w: M4 drains across to MSP and down to MSN, then along under the capacitor to the sink
set w_y 16.3
set msn_w [dict get $msn left]
set msn_col [dict get $msn right]
foreach x [list $msn_w $msn_col] {
    strip_via $x [expr {[dict get $msn high] - 0.3}]
    strip_via $x [expr {[dict get $msp low] + 0.3}]
    vwire metal3 $x [expr {[dict get $msn high] - 0.3}] [expr {[dict get $msp low] + 0.3}]
}
foreach k {1 3 5 7} {
    strip_via [strip $m4 $k] 18.8
}
hwire metal3 [strip $m4 1] $msn_w 18.8
via 3 $msn_w $w_y
hwire metal4 $msn_w $w_riser $w_y
vwire metal4 $w_riser $w_y $w_landing
stack 1 4 $w_riser $w_landing
hwire metal1 $w_riser [strip $mcs 1] $w_landing

# col: out at the top edge
vwire metal3 $msn_col [expr {[dict get $msp low] + 0.3}] $well_y2

# connect_b: MSP gate, out at the top edge
rect metal2 35.8 [dict get $msp pad] 36.0 $well_y2

# connect: MSN gate, out at the top edge beside the well
set msn_pad [dict get $msn pad]
set msn_gate [dict get $msn gate]
rect metal2 [expr {$msn_gate - 0.15}] 12.4 [expr {$msn_gate + 0.15}] $msn_pad
via 2 $msn_gate 12.55
hwire metal3 $msn_gate 38.1 12.55
vwire metal3 38.1 12.55 $well_y2

# slew boost pmos MK: source to the ring, drain down to MKN and MB
set mk [mos MK pmos $x_riser 19.6 1 0.5 top]
exit_strip $mk 1 $ring_bottom
set boost_x [dict get $mk left]
exit_strip $mk 0 18.55
stack 1 3 $boost_x 18.7
grow_rail $mk 0 18.7
set mkn_boost [dict get $mkn left]
exit_strip $mkn 0 13.05
stack 1 3 $mkn_boost 13.2
grow_rail $mkn 0 13.2
vwire metal3 $mkn_boost 13.2 15.3
hwire metal3 $mkn_boost $boost_x 15.3
vwire metal3 $boost_x 15.3 18.7
hwire metal3 $mkn_boost [dict get $mb gate] 15.3
via 2 [dict get $mb gate] [dict get $mb pad]
vwire metal3 [dict get $mb gate] [dict get $mb pad] 15.3

# x: MK gate up to the bus
set mk_pad [dict get $mk pad]
via 2 $x_riser $mk_pad
rect metal2 [expr {$x_riser - 0.15}] [expr {$mk_pad - 0.15}] [expr {$x_riser + 0.15}] [expr {$mk_pad + 0.4}]
via 3 $x_riser $mk_pad
island metal3 $x_riser $mk_pad
vwire metal4 $x_riser $mk_pad $well_y2
via 3 $x_riser $x_bus

# y: MB drain to the riser
set mb_y [dict get $mb right]
exit_strip $mb 1 13.05
stack 1 3 $mb_y 13.2
grow_rail $mb 1 13.2
hwire metal3 $mb_y $y_riser 13.2

# nbias: fixed half's gate bar round the left end to MKN
set nbias_riser 1.3
stack 2 4 $nbias_riser $nbias_y
vwire metal4 $nbias_riser 0.0 [dict get $mkn pad]
hwire metal4 $nbias_riser 3.0 [dict get $mkn pad]
stack 2 4 3.0 [dict get $mkn pad]

# ncas: MCS gate, out at the bottom edge
set ncas_x [dict get $mcs gate]
rect metal2 [expr {$ncas_x - 0.15}] 0.0 [expr {$ncas_x + 0.15}] [dict get $mcs pad]

# ports, in the order of the schematic
pin x metal4 $x_riser 50.8 1
pin y metal3 $y_riser 50.8 2
pin z metal4 $z_riser 50.8 3
pin reg metal3 $reg_x 50.8 4
pin col metal3 $msn_col 50.8 5
pin nbias metal4 $nbias_riser 0.2 6
pin ncas metal2 $ncas_x 0.2 7
pin sample metal2 [gate $switch 0] 0.2 8
pin sample_b metal2 [gate $switch 1] 0.2 9
pin charge metal2 [gate $switch 2] 0.2 10
pin connect metal3 38.1 50.8 11
pin connect_b metal2 35.9 50.8 12
pin vdd metal1 10.0 [expr {$well_y2 - 0.9}] 13
pin vss metal1 10.0 0.25 14

# hold named for the shield rule, which traces it from this label
box values ${hold_x}um 12.0um ${hold_x}um 12.0um
label hold FreeSans 0.3 0 0 0 c metal2

finish mirror
quit -noprompt
