# Run every tcltest file
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set summary [file join [temporaryDirectory] tcltest-summary.[pid].txt]
configure -testdir $here -singleproc 1 -outfile $summary {*}$argv
set failed [runAllTests]

# Pass on the report and close with the counts
set stream [open $summary]
set report [read $stream]
close $stream
file delete $summary
puts -nonewline $report
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $report -> total passed skipped failures]} {
    puts "tcltest: no summary line"
    exit 1
}
puts "tcltest: $passed passed, $failures failed"
exit [expr {$failed || $failures || $total == 0 ? 1 : 0}]
