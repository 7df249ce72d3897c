package require tcltest 2

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
set temporary [file join $root build tests]
if {[set index [lsearch -exact $argv -tmpdir]] >= 0} {
    set temporary [file normalize [lindex $argv [expr {$index + 1}]]]
}
file mkdir $temporary

# Every test file runs in its own tclsh, so a crash in one counts as a
# failure and cannot hide the others.
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {
        exec [info nameofexecutable] $file -tmpdir $temporary 2>@1
    } output]
    puts $output
    if {[regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} \
            $output -> total file_passed file_failed]} {
        incr passed $file_passed
        incr failed $file_failed
        if {$status && $file_failed == 0} {
            incr failed
        }
    } else {
        puts "[file tail $file]: no summary, counted as one failure"
        incr failed
    }
}

puts "fit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
