# flipped-voltage follower with its bias, drawn with the kit's device generators (um)

set root [file dirname [file dirname [file normalize [info script]]]]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A MOS device from the kit's generator, placed by the centre of its gate.
# side is the gate contact's side (top or bottom); the source and drain strips
# are free on the other side. Returns a dict of terminal positions.
proc mos {name type gx gy w l side} {
    if {$side eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    if {$type eq "nmos"} {
        set halfx [expr {$l / 2.0 + 0.34}]
        if {$side eq "top"} {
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
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 {*}$contacts

    # the placement rules above are the generator's; stop if it drew otherwise
    select cell $name
    set placed [box values]
    select clear
    if {abs([lindex $placed 0] - $x1) > 0.003 || abs([lindex $placed 1] - $y1) > 0.003} {
        error "$name placed at $placed, expected $x1 $y1"
    }

    set offset [expr {$l / 2.0 + 0.19}]
    if {$side eq "top"} {
        set pad [expr {$gy + $w / 2.0 + 0.22}]
    } else {
        set pad [expr {$gy - $w / 2.0 - 0.22}]
    }
    return [dict create left [expr {$gx - $offset}] right [expr {$gx + $offset}] \
        gate $gx pad $pad low [expr {$gy - $w / 2.0}] high [expr {$gy + $w / 2.0}] \
        padhalf [expr {$l / 2.0 - 0.11}]]
}

# one cut of via N (2 to 4) between metalN and metalN+1 at x y
proc via {n x y} {
    set lower metal$n
    set upper metal[expr {$n + 1}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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

load fvf -silent
box values 0 0 0 0

set columns {13.0 24.4 35.8 47.2 58.6}
set cascode_x 6.1
set follower_x 3.7

# one row of a series stack of 10 um gates, left drain first, gates joined above the pads
proc stack {prefix count gy w top_net gate_net} {
    global columns
    set strips {}
    for {set k 0} {$k < $count} {incr k} {
        set name [expr {$k == 0 ? $prefix : "$prefix[expr {$k + 1}]"}]
        set device [mos $name nmos [lindex $columns $k] $gy $w 10 top]
        lappend strips [dict get $device left] [dict get $device right]
        set pad [dict get $device pad]
    }
    for {set k 1} {$k < 2 * $count - 1} {incr k 2} {
        jumper [lindex $strips $k] [lindex $strips [expr {$k + 1}]] $gy
    }
    set x1 [expr {[lindex $columns 0] - 4.89}]
    set x2 [expr {[lindex $columns [expr {$count - 1}]] + 4.89}]
    rect metal2 $x1 $pad $x2 [expr {$pad + 0.5}]
    return [list [lindex $strips 0] [lindex $strips end] [expr {$pad + 0.25}]]
}

# metal1 between two neighbouring source and drain strips
proc jumper {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.15}] [expr {$y - 0.3}] [expr {$x2 + 0.15}] [expr {$y + 0.3}]
}

# metal1 from the last strip of a row to the vss spine
set spine 64.4
proc to_spine {x y} {
    global spine
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$spine + 0.15}] [expr {$y + 0.3}]
}

# substrate ties: one under the sink row, one between the bias diode and gate bias rows.
# The second is the only tie within 20 um of the ncas stack (LU.b).
tie substrate 0.5 2.2 64.7 2.7
tie substrate 0.5 15.6 64.7 16.1
rect metal1 [expr {$spine - 0.15}] 2.2 [expr {$spine + 0.15}] 24.0

# FVF sink: MTF, MCF, then the MBF stack
lassign [stack MBF 5 6.0 4 sink_mid nbias] mbf_left mbf_right sink_gate
to_spine $mbf_right 6.0
set mtf [mos MTF nmos $follower_x 6.0 4 1 top]
set mcf [mos MCF nmos $cascode_x 6.0 4 0.5 top]
jumper [dict get $mtf right] [dict get $mcf left] 6.0
jumper [dict get $mcf right] $mbf_left 6.0

# bias diode: MCD (gate pad below, so ibias can leave its drain upwards), then the MBD stack
lassign [stack MBD 5 12.0 4 diode_mid ibias] mbd_left mbd_right diode_gate
to_spine $mbd_right 12.0
set mcd [mos MCD nmos $cascode_x 12.0 4 0.5 bottom]
jumper [dict get $mcd right] $mbd_left 12.0

# gate bias copy
lassign [stack MBG 5 19.0 4 gate_bias nbias] mbg_left mbg_right copy_gate
to_spine $mbg_right 19.0

# ncas diode stack
lassign [stack MX 4 23.5 1 ncas ncas] mx_left mx_right ncas_gate
to_spine $mx_right 23.5
rect metal2 5.9 [expr {$ncas_gate - 0.25}] 8.11 [expr {$ncas_gate + 0.25}]
rect metal2 [expr {$mx_left - 0.1}] 23.5 8.2 [expr {$ncas_gate + 0.25}]

# pmos: gate bias diode MPB, ncas source MPC, follower M1; gates down
set mpb [mos MPB pmos 72.0 26.5 1 6 bottom]
set mpc [mos MPC pmos 84.0 26.5 1 6 bottom]
set m1 [mos M1 pmos 92.0 22.0 10 0.5 bottom]
tie well 66.1 28.0 93.4 28.5
rect nwell 65.45 16.0 94.05 29.2
foreach device [list $mpb $mpc] {
    set x [dict get $device right]
    rect metal1 [expr {$x - 0.15}] 26.5 [expr {$x + 0.15}] 28.3
}

# feedback capacitor, bottom plate (metal5) on x, top plate (TopMetal1) on y
box values 95.4um 17.4um 95.4um 17.4um
magic::gencell sg13g2::cap_cmim CF w 7 l 7

# bias resistor along the bottom, turned to lie horizontally
box values 1.0um 0um 1.0um 0um
magic::gencell sg13g2::rppd R1 w 0.5 l 100 bar 0 guard 0
select cell R1
rotate 90
move to 1.0um 0um
select clear
set r1_left 1.19

# Magic writes no EXTBlock (111/0) for rppd, without which the body is no resistor;
# a mask hint on the top cell puts it over the resistor's pSD, as the kit's own cell has it.
property MASKHINTS_EXTBLOCK "0.82 -0.18 102.04 0.68"
set r1_right 101.67

# nbias: resistor, sink and copy gates
rect metal3 [expr {$r1_left - 0.15}] 0.1 [expr {$r1_left + 0.15}] 1.75
via 2 $r1_left 0.25
rect metal2 [expr {$r1_left - 0.2}] 0.05 [expr {$r1_left + 0.2}] 0.45
rect metal3 [expr {$r1_left - 0.15}] 1.45 9.15 1.75
rect metal3 8.85 1.45 9.15 [expr {$copy_gate + 0.15}]
via 2 9.0 $sink_gate
via 2 9.0 $copy_gate

# ibias: resistor, diode gates, MCD drain
rect metal3 [expr {$r1_right - 0.15}] 0.1 [expr {$r1_right + 0.15}] 11.15
via 2 $r1_right 0.25
rect metal2 [expr {$r1_right - 0.2}] 0.05 [expr {$r1_right + 0.2}] 0.45
rect metal3 62.85 10.85 [expr {$r1_right + 0.15}] 11.15
rect metal3 62.85 10.85 63.15 [expr {$diode_gate + 0.15}]
via 2 63.0 $diode_gate
set x [dict get $mcd left]
rect metal2 [expr {$x - 0.1}] 12.0 [expr {$x + 0.1}] 15.2
rect metal2 [expr {$x - 0.1}] 14.9 8.6 15.2
rect metal2 8.11 $diode_gate 8.6 15.2

# ncas: MCF and MCD gates, the MX row, MPC drain
set pad [dict get $mcf pad]
rect metal3 [expr {$cascode_x - 0.15}] [expr {$pad - 0.15}] [expr {$cascode_x + 0.15}] [expr {$ncas_gate + 0.15}]
via 2 $cascode_x $pad
via 2 $cascode_x [dict get $mcd pad]

# the short gates' pads alone are under metal2's minimum area; grown away from the strips
rect metal2 [expr {$cascode_x - 0.15}] [expr {$pad - 0.15}] [expr {$cascode_x + 0.15}] [expr {$pad + 0.35}]
set y [dict get $mcd pad]
rect metal2 [expr {$cascode_x - 0.15}] [expr {$y - 0.35}] [expr {$cascode_x + 0.15}] [expr {$y + 0.15}]

via 2 $cascode_x $ncas_gate
via 2 51.8 $ncas_gate
set x [dict get $mpc left]
rect metal3 51.65 [expr {$ncas_gate - 0.15}] [expr {$x + 0.15}] [expr {$ncas_gate + 0.15}]
rect metal3 [expr {$x - 0.15}] [expr {$ncas_gate - 0.15}] [expr {$x + 0.15}] 26.65
strip_via $x 26.5

# gate_bias: MTF gate, MBG drain, MPB diode, MPC and M1 gates
set pad [dict get $mtf pad]
via 2 $follower_x $pad
via 3 $follower_x $pad
island metal3 $follower_x $pad
rect metal4 [expr {$follower_x - 0.15}] [expr {$pad - 0.15}] [expr {$follower_x + 0.15}] 29.95
strip_via $mbg_left 19.0
via 3 $mbg_left 19.0
island metal3 $mbg_left 19.0
rect metal4 [expr {$follower_x - 0.15}] 18.85 [expr {$mbg_left + 0.15}] 19.15
set x [dict get $mpb left]
rect metal4 [expr {$follower_x - 0.15}] 29.65 [expr {$x + 0.15}] 29.95
rect metal4 [expr {$x - 0.15}] 25.4 [expr {$x + 0.15}] 29.95
strip_via $x 26.5
via 3 $x 26.5
via 2 $x 25.55
via 3 $x 25.55
rect metal3 [expr {$x - 0.15}] 25.4 [expr {$x + 0.15}] 26.65
rect metal2 [expr {$x - 0.15}] 25.3 91.0 25.78
rect metal2 90.8 16.4 91.0 25.78
rect metal2 90.8 16.4 92.14 16.7

# y: MTF drain, M1 drain, CF top plate
set x [dict get $mtf left]
strip_via $x 6.0
via 3 $x 6.0
island metal3 $x 6.0
rect metal4 [expr {$x - 0.15}] 4.85 [expr {$x + 0.15}] 6.15
set y_x [dict get $m1 left]
rect metal4 [expr {$x - 0.15}] 4.85 [expr {$y_x + 0.15}] 5.15
rect metal4 [expr {$y_x - 0.15}] 4.85 [expr {$y_x + 0.15}] 23.65
strip_via $y_x 22.0
via 3 $y_x 22.0
island metal3 $y_x 22.0
rect metal4 [expr {$y_x - 0.15}] 23.35 93.75 23.65
via 4 93.6 23.5
rect metal5 93.2 22.6 94.95 24.4
rect via5 93.99 23.19 94.61 23.81
rect metal6 93.5 22.6 97.5 24.4

# x: M1 source, CF bottom plate
set x [dict get $m1 right]
strip_via $x 20.0
via 3 $x 20.0
via 4 $x 20.0
island metal3 $x 20.0
island metal4 $x 20.0
rect metal5 [expr {$x - 0.15}] 19.7 95.5 20.3

# ports, in the order of the schematic
pin x metal5 94.0 20.0 1
pin y metal4 50.0 5.0 2
pin ibias metal3 $r1_right 5.0 3
pin nbias metal3 5.0 1.6 4
pin ncas metal3 $cascode_x 20.0 5
pin vdd metal1 70.0 28.25 6
pin vss metal1 1.0 2.45 7

finish fvf
quit -noprompt
