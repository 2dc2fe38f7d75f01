# Run times of a signoff run by bench

namespace eval runtimes {}

# Find every command line that signoff wrote under a folder
proc runtimes::commands {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[commands $path]
        } elseif {[string match *.log.cmd $path]} {
            lappend found $path
        }
    }
    return $found
}

# Name the group that a run counts to
# A run under spec/ counts to its bench, a run under faults/ to its fault,
# and any other to the top folder it sits in.
proc runtimes::group {parts} {
    switch -- [lindex $parts 0] {
        spec {return [lindex $parts 1]}
        faults {return [file join faults [lindex $parts 1]]}
        default {return [lindex $parts 0]}
    }
}

# Sum the run time of each group under a signoff folder
# signoff writes a run's command line as the run starts and its log as it
# ends, so the time between the two is the run's wall time. A fault's own
# signoff run is left out, because the runs beneath it are counted, and
# they overlap.
proc runtimes::collect {folder} {
    if {![file isdirectory $folder]} {
        error "runtimes: no folder $folder"
    }
    set folder [file normalize $folder]
    set totals [dict create]
    foreach command [lsort [commands $folder]] {
        set log [string range $command 0 end-4]
        if {[file isdirectory [file rootname $log]]} {
            continue
        }
        if {![file exists $log]} {
            error "runtimes: no log beside $command"
        }
        set seconds [expr {[file mtime $log] - [file mtime $command]}]
        if {$seconds < 0} {
            error "runtimes: $log is older than its command line"
        }
        set group [group [file split [string range $command [string length $folder]+1 end]]]
        dict update totals $group entry {
            if {![info exists entry]} {
                set entry {0 0}
            }
            lassign $entry runs sum
            set entry [list [incr runs] [expr {$sum + $seconds}]]
        }
    }
    if {[dict size $totals] == 0} {
        error "runtimes: no runs under $folder"
    }
    return $totals
}

# Print one line a bench and the sum of all of them
proc runtimes::report {name folder} {
    set all 0
    dict for {group entry} [collect $folder] {
        lassign $entry runs seconds
        puts [format "runtimes: %s %-32s %4d runs %7d s" $name $group $runs $seconds]
        incr all $seconds
    }
    puts [format "runtimes: %s %-32s %4s      %7d s" $name all "" $all]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/runtimes.tcl build/signoff/NAME"
        exit 2
    }
    if {[catch {runtimes::report [file tail [lindex $argv 0]] [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
