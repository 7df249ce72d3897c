# The clocked channel deck runs as four decks of its frames, side by side, so that
# no single ngspice run passes 5 minutes of CPU. Each takes the corner's models and
# cells from signoff, and the figures come from their joined records.
set root [pwd]
source [file join $root scripts decks.tcl]

proc fail {message} {
    puts stderr "channel_frames: $message"
    exit 1
}

set parts {1 2 3 4}
foreach part $parts {
    if {[catch {decks::write part$part channel.sp \
            "whole channel with the logic in d_cosim, part $part of the frames" \
            [list {^\.param part=0$} ".param part=$part"]} message]} {
        fail $message
    }
}
# a frame with no edge leaves t_edge unmeasured, and is read as the logic presents it
if {[catch {decks::run [lmap part $parts {string cat part $part}] {t_edge}} results]} {
    fail $results
}

set joined [open [file join $env(SIGNOFF_DIR) frames.log] w]
foreach part $parts {
    set result [dict get $results part$part]
    puts [format "cpu_part${part}_s = %.1f" [dict get $result cpu]]
    foreach line [split [dict get $result text] \n] {
        if {[regexp {^(record|kick) } $line]} {
            puts $joined $line
            puts $line
        }
    }
}
close $joined

if {[catch {exec tclsh [file join $root scripts bench_post.tcl] channel \
        [file join $env(SIGNOFF_DIR) frames.log]} figures]} {
    fail $figures
}
puts $figures
