# Run every tcltest file
package require tcltest
namespace import ::tcltest::*

# Keep scratch files out of the work tree
set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] begzone-tcltest.[pid]]
file mkdir $scratch
set summary [file join $scratch summary.txt]
configure -testdir $here -tmpdir $scratch -singleproc 1 -outfile $summary {*}$argv
set failed [runAllTests]

# Pass on the report and close with the counts
set stream [open $summary]
set report [read $stream]
close $stream
file delete -force $scratch
puts -nonewline $report
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $report -> total passed skipped failures]} {
    puts "tcltest: no summary line"
    exit 1
}
puts "tcltest: $passed passed, $failures failed"
exit [expr {$failed || $failures || $total == 0 ? 1 : 0}]
