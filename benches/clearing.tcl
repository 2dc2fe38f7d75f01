# Frames to clear every step of a frame table

source [file join [file dirname [info script]] frames.tcl]

namespace eval clearing {}

# Split the table at every change of level
# A step starts at a frame, with learning off, whose dim level differs from
# the level before. It runs to the next step, to the next learning frame or
# to the end of the table.
proc clearing::steps {table} {
    set steady {}
    set steps {}
    set level ""
    set current ""
    foreach row $table {
        set learn [dict get $row learn]
        set dim [dict get $row dim]
        if {$learn} {
            if {$current ne ""} {
                lappend steps $current
                set current ""
            }
            set level $dim
            continue
        }
        if {$level eq ""} {
            error "clearing: the run does not start by learning"
        }
        if {$dim != $level} {
            if {$current ne ""} {
                lappend steps $current
            }
            set current [dict create direction [expr {$dim > $level ? "up" : "down"}] \
                frame [dict get $row frame] rows {}]
            set level $dim
        }
        if {$current eq ""} {
            lappend steady $row
        } else {
            dict lappend current rows $row
        }
    }
    if {$current ne ""} {
        lappend steps $current
    }
    return [list $steady $steps]
}

# Count each step, the slowest of each direction and the false flags
# Each step is counted as the cell bench counts it, and false flags are flags
# in frames before any step and flags of the wrong polarity after one.
proc clearing::figures {table} {
    lassign [steps $table] steady steps

    set false_flags 0
    foreach row $steady {
        incr false_flags [expr {[dict get $row qmax] + [dict get $row qmin]}]
    }

    set result [dict create unflagged_steps 0 steps {}]
    foreach step $steps {
        set direction [dict get $step direction]
        set rows [dict get $step rows]
        set flag [expr {$direction eq "up" ? "qmax" : "qmin"}]
        set wrong [expr {$direction eq "up" ? "qmin" : "qmax"}]
        set count [frames::clearing $rows $flag]
        dict lappend result steps [list $direction [dict get $step frame] $count]
        if {$count == 0} {
            dict incr result unflagged_steps
        }
        set name ${direction}_frames
        if {![dict exists $result $name] || $count > [dict get $result $name]} {
            dict set result $name $count
        }
        foreach row $rows {
            incr false_flags [dict get $row $wrong]
        }
    }
    dict set result false_flags $false_flags
    return $result
}

# Print the steps and figures of a table, after the table itself with --table
proc clearing::main {arguments} {
    set show_table [expr {[lindex $arguments 0] eq "--table"}]
    if {$show_table} {
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 1} {
        error "usage: clearing.tcl ?--table? LOG"
    }
    set table [frames::read_log [lindex $arguments 0]]
    if {$show_table} {
        puts [frames::table $table]
    }

    set result [figures $table]
    if {[llength [dict get $result steps]] == 0} {
        puts "no steps"
    }
    foreach step [dict get $result steps] {
        lassign $step direction frame count
        puts "step $direction at frame $frame: $count frames to clear"
    }
    foreach name {up_frames down_frames} {
        if {[dict exists $result $name]} {
            puts "$name = [dict get $result $name]"
        }
    }
    foreach name {unflagged_steps false_flags} {
        puts "$name = [dict get $result $name]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clearing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
