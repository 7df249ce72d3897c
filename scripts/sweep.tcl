# runs the transfer and loop sweeps through signoff sim and keeps a record of the run
# usage: tclsh scripts/sweep.tcl CONFIG CORNERS JOBS OUTDIR

lassign $argv config corners jobs out
if {$out eq ""} {
    puts stderr "usage: tclsh scripts/sweep.tcl CONFIG CORNERS JOBS OUTDIR"
    exit 1
}

source [file join [file dirname [info script]] sweep_plan.tcl]

file mkdir $out
file delete -force {*}[glob -nocomplain -directory $out runs logs run.txt]
file mkdir [file join $out logs]

set revision [string trim [exec git describe --always --dirty --abbrev=12]]
set record [open [file join $out run.txt] w]
fconfigure $record -buffering line
puts $record "revision $revision"
puts $record "config $config"
puts $record "corners $corners"
puts $record "jobs $jobs"
puts $record "start [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M:%S}]"

set failed 0
set begin [clock seconds]
foreach {bench sweeps} $sweep_plan {
    set command [list signoff sim $config $bench --corner $corners -j $jobs --samples 0 \
        --out [file join $out runs $bench]]
    foreach sweep $sweeps {
        lappend command --at $sweep
    }
    set log [file join $out logs $bench.log]
    set started [clock seconds]
    set status [catch {exec {*}$command >$log 2>@1} message]
    set wall [expr {[clock seconds] - $started}]
    if {$status} {
        incr failed
        puts $record "bench $bench wall_s $wall status failed"
        puts stderr "sweep: $bench failed after $wall s, see $log"
    } else {
        puts $record "bench $bench wall_s $wall status ok"
        puts "sweep: $bench done in $wall s"
    }
}
puts $record "wall_s [expr {[clock seconds] - $begin}]"
close $record
exit [expr {$failed > 0}]
