# The clocked channel deck runs as three decks of its frames, so that no single
# ngspice run passes 5 minutes of CPU. Each takes the corner's models and cells from
# signoff, and the figures come from their joined records.
set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "channel_frames: $name is not set"
        exit 1
    }
}
set channel [open [file join $root benches channel.sp]]
set body [split [read $channel] \n]
close $channel
set body [string map [list {$ROOT} $root] [join [lrange $body 1 end] \n]]
if {![regexp -line {^\.param part=0$} $body]} {
    puts stderr "channel_frames: benches/channel.sp has no '.param part=0' line"
    exit 1
}

set joined [open [file join $env(SIGNOFF_DIR) frames.log] w]
foreach part {1 2 3} {
    set deck [file join $env(SIGNOFF_DIR) part$part.sp]
    set out [open $deck w]
    puts $out "whole channel with the logic in d_cosim, part $part of the frames"
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    puts $out [regsub -line {^\.param part=0$} $body ".param part=$part"]
    close $out

    set log [file join $env(SIGNOFF_DIR) part$part.log]
    set timing [file join $env(SIGNOFF_DIR) part$part.time]
    if {[catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "channel_frames: ngspice failed on part $part: $message"
        exit 1
    }
    set in [open $timing]
    lassign [read $in] user system
    close $in
    puts [format "cpu_part${part}_s = %.1f" [expr {$user + $system}]]
    set in [open $log]
    set text [read $in]
    close $in
    if {[regexp -line {^(error:.*|Error:.*)$} $text line]} {
        puts stderr "channel_frames: part $part: $line"
        exit 1
    }
    foreach line [split $text \n] {
        if {[regexp {^(record |vrst_excursion)} $line]} {
            puts $joined $line
            puts $line
        }
    }
}
close $joined

if {[catch {exec tclsh [file join $root scripts bench_post.tcl] channel \
        [file join $env(SIGNOFF_DIR) frames.log]} figures]} {
    puts stderr $figures
    exit 1
}
puts $figures
