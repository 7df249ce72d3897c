# two-stage Miller amplifier, drawn with the kit's device generators (um)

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

# vertical metal2 line from a source or drain strip (x) of a device to a bus at y
proc strip_to_bus {x from y} {
    if {$y < $from} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$from + 0.3}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$from - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    via 2 $x $y
}

# one cut of via N (2 to 4) between metalN and metalN+1 at x y
proc via {n x y} {
    set lower metal$n
    set upper metal[expr {$n + 1}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# horizontal metal3 bus
proc bus {x1 x2 y} {
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# vertical metal4 riser with a via3 onto each bus it serves
proc riser {x args} {
    set low [tcl::mathfunc::min {*}$args]
    set high [tcl::mathfunc::max {*}$args]
    rect metal4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    foreach y $args {
        via 3 $x $y
    }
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

load amp -silent
box values 0 0 0 0

# rows and bus tracks
set nbase 4.0
set ptop 23.6
# The first stage's output (first) sees the second stage's gain through any
# coupling to out or miller, so its tracks sit apart, beside static nets.
set bottom_bus {first 3.4 tail 2.7 diode 2.1 out 1.5 miller 0.9}
set middle_bus {inn 11.6 inp 12.2 nbias 12.8 diode 13.4 direct_b 14.0 first 14.6 direct 15.2}
set top_bus {first 24.4 diode 25.2 out 25.8 miller 26.4}
set riser_x {first 17.6 diode 18.6 out 19.3 miller 20.0}

# nmos row, gates up; the input pair sits between two dummies
set nmos {
    dummy_n1 2.0  2   0.5  vss      vss   vss
    M1       3.5  2   0.5  diode    inn   tail
    M2       5.0  2   0.5  first    inp   tail
    dummy_n2 6.5  2   0.5  vss      vss   vss
    M5       9.0  5.4 2    tail     nbias vss
    M7       12.5 6.5 2    out      nbias vss
    M9       15.5 0.5 0.45 miller   direct_b out
}

# pmos row, gates down; the load pair sits between two dummies
set pmos {
    dummy_p1 2.0  3   0.5  vdd      vdd      vdd
    M3       3.5  3   0.5  diode    diode    vdd
    M4       5.0  3   0.5  first    diode    vdd
    dummy_p2 6.5  3   0.5  vdd      vdd      vdd
    M6       9.0  7.5 0.5  out      first    vdd
    M8       12.5 1   1    first    direct_b miller
    M10      15.5 0.5 0.45 out      direct   miller
}

set span [dict create]
proc reach {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# substrate tie along the bottom and well tie along the top
tie substrate 0.5 -0.6 20.5 0.0
tie well 0.5 27.0 17.0 27.5
rect nwell -0.2 15.35 17.7 28.2

foreach {name gx w l left gate right} $nmos {
    set gy [expr {$nbase + $w / 2.0}]
    set device [mos $name nmos $gx $gy $w $l top]
    foreach side {left right} net [list $left $right] {
        set x [dict get $device $side]
        if {$net eq "vss"} {
            rect metal1 [expr {$x - 0.15}] -0.3 [expr {$x + 0.15}] [expr {$nbase + 0.5}]
        } else {
            strip_to_bus $x [dict get $device low] [dict get $bottom_bus $net]
            reach bottom_$net $x
        }
    }
    set pad [dict get $device pad]
    if {$gate eq "vss"} {
        # dummy: gate pad joined to both strips
        foreach layer {metal1 metal2} {
            rect $layer [expr {[dict get $device left] - 0.1}] [expr {[dict get $device high] - 0.4}] \
                [expr {[dict get $device right] + 0.1}] [expr {$pad + 0.2}]
        }
    } else {
        rect metal2 [expr {$gx - 0.1}] [expr {$pad - 0.1}] [expr {$gx + 0.1}] [expr {[dict get $middle_bus $gate] + 0.15}]
        via 2 $gx [dict get $middle_bus $gate]
        reach middle_$gate $gx
    }
}

foreach {name gx w l left gate right} $pmos {
    set gy [expr {$ptop - $w / 2.0}]
    set device [mos $name pmos $gx $gy $w $l bottom]
    foreach side {left right} net [list $left $right] {
        set x [dict get $device $side]
        if {$net eq "vdd"} {
            rect metal1 [expr {$x - 0.15}] [expr {$ptop - 0.5}] [expr {$x + 0.15}] 27.3
        } else {
            strip_to_bus $x [dict get $device high] [dict get $top_bus $net]
            reach top_$net $x
        }
    }
    set pad [dict get $device pad]
    if {$gate eq "vdd"} {
        foreach layer {metal1 metal2} {
            rect $layer [expr {[dict get $device left] - 0.1}] [expr {$pad - 0.2}] \
                [expr {[dict get $device right] + 0.1}] [expr {[dict get $device low] + 0.4}]
        }
    } else {
        rect metal2 [expr {$gx - 0.1}] [expr {[dict get $middle_bus $gate] - 0.15}] [expr {$gx + 0.1}] [expr {$pad + 0.1}]
        via 2 $gx [dict get $middle_bus $gate]
        reach middle_$gate $gx
    }
}

# risers join the three bus groups of the nets that cross between rows
foreach {net x} $riser_x {
    set ys {}
    foreach group {bottom middle top} {
        set tracks [set ${group}_bus]
        if {[dict exists $tracks $net]} {
            lappend ys [dict get $tracks $net]
            reach ${group}_$net $x
        }
    }
    riser $x {*}$ys
}

# port buses run out to the left edge
foreach net {inn inp nbias direct_b direct} {
    reach middle_$net 0.5
}

dict for {key extent} $span {
    lassign [split $key _] group
    set net [string range $key [expr {[string length $group] + 1}] end]
    set y [dict get [set ${group}_bus] $net]
    bus [expr {[lindex $extent 0] - 0.15}] [expr {[lindex $extent 1] + 0.15}] $y
}

# Miller capacitor, bottom plate (metal5) on out, top plate (TopMetal1) on miller.
# The generator stops at 30 um unless its limits are raised; the kit allows 34 um.
set cap_x 39.1
set cap_y 13.5
box values [expr {$cap_x - 17.6}]um [expr {$cap_y - 17.6}]um [expr {$cap_x - 17.6}]um [expr {$cap_y - 17.6}]um
magic::gencell sg13g2::cap_cmim C1 w 34 l 34 wmax 34 lmax 34

set out_x [dict get $riser_x out]
via 4 $out_x 10.15
rect metal5 [expr {$out_x - 0.15}] 9.85 [expr {$cap_x - 17.0}] 10.45

set miller_x [dict get $riser_x miller]
via 4 $miller_x 18.75
rect metal5 19.45 17.75 21.2 19.75
rect via5 20.25 18.45 20.87 19.07
rect metal6 19.5 17.75 [expr {$cap_x - 15.0}] 19.75

# ports, in the order of the schematic
set index 1
foreach net {inp inn} {
    pin $net metal3 0.6 [dict get $middle_bus $net] $index
    incr index
}
pin out metal3 [expr {[dict get $riser_x out] - 0.5}] [dict get $bottom_bus out] $index
incr index
foreach net {direct direct_b nbias} {
    pin $net metal3 0.6 [dict get $middle_bus $net] $index
    incr index
}
pin vdd metal1 1.0 27.25 $index
incr index
pin vss metal1 1.0 -0.3 $index

finish amp
quit -noprompt
