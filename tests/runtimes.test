# Tests of the run-time sums
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches runtimes.tcl]

# Write one run with its command line and log at given times
proc make_run {folder start end {name run.log}} {
    file mkdir $folder
    set command [file join $folder $name.cmd]
    set log [file join $folder $name]
    close [open $command w]
    file mtime $command $start
    if {$end ne ""} {
        close [open $log w]
        file mtime $log $end
    }
}

test runtimes-known "runs summed by bench, and a command bench's log counted" -setup {
    set top [makeDirectory runtimes_known]
    make_run [file join $top spec alpha tt_vdiff_0.3] 1000 1010
    make_run [file join $top spec alpha ss_cold_vdiff_0.3] 1000 1030
    make_run [file join $top spec model tt] 2000 2300 command.log
} -body {
    runtimes::collect $top
} -cleanup {
    removeDirectory runtimes_known
} -result {alpha {2 40} model {1 300}}

test runtimes-fault "a fault's runs count to the fault, its own signoff run left out" -setup {
    set top [makeDirectory runtimes_fault]
    make_run [file join $top faults plain_inner_drain] 500 510 build.log
    make_run [file join $top faults plain_inner_drain] 510 600 run.log
    make_run [file join $top faults plain_inner_drain run spec hold ff_hot] 520 580
    make_run [file join $top cells comparator] 100 103 extract.log
} -body {
    runtimes::collect $top
} -cleanup {
    removeDirectory runtimes_fault
} -result {cells {1 3} faults/plain_inner_drain {2 70}}

test runtimes-missing-log "a run with no log fails" -setup {
    set top [makeDirectory runtimes_missing]
    make_run [file join $top spec hold ff_hot] 1000 ""
} -body {
    runtimes::collect $top
} -cleanup {
    removeDirectory runtimes_missing
} -returnCodes error -match glob -result "*no log beside*"

test runtimes-reversed "a log older than its command line fails" -setup {
    set top [makeDirectory runtimes_reversed]
    make_run [file join $top spec hold ff_hot] 1000 990
} -body {
    runtimes::collect $top
} -cleanup {
    removeDirectory runtimes_reversed
} -returnCodes error -match glob -result "*older than its command line*"

test runtimes-empty "a folder with no runs fails" -setup {
    set top [makeDirectory runtimes_empty]
} -body {
    runtimes::collect $top
} -cleanup {
    removeDirectory runtimes_empty
} -returnCodes error -match glob -result "*no runs*"

cleanupTests
