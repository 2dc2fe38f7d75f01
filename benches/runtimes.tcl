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

# Sum the run time of each bench under a signoff folder
# signoff writes a run's command line as the run starts and its log as it
# ends, so the time between the two is the run's wall time. A run under
# spec/ counts to its bench, any other run to the folder it sits in.
proc runtimes::collect {folder} {
    if {![file isdirectory $folder]} {
        error "runtimes: no folder $folder"
    }
    set folder [file normalize $folder]
    set totals [dict create]
    foreach command [lsort [commands $folder]] {
        set log [string range $command 0 end-4]
        if {![file exists $log]} {
            error "runtimes: no log beside $command"
        }
        set seconds [expr {[file mtime $log] - [file mtime $command]}]
        if {$seconds < 0} {
            error "runtimes: $log is older than its command line"
        }
        set parts [file split [string range $command [string length $folder]+1 end]]
        if {[lindex $parts 0] eq "spec" && [llength $parts] > 2} {
            set group [lindex $parts 1]
        } else {
            set group [file join {*}[lrange $parts 0 end-1]]
        }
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
        puts [format "runtimes: %s %-24s %4d runs %7d s" $name $group $runs $seconds]
        incr all $seconds
    }
    puts [format "runtimes: %s %-24s %4s      %7d s" $name all "" $all]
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
