# Whole-cell frame figures

namespace eval frames {
    variable fields {learn dim vp vmax vmin qmax qmin}
}

# Read the frame table of a cell run
proc frames::read_log {path} {
    variable fields
    if {![file readable $path]} {
        error "frames: no log at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    set table {}
    foreach line [split $text \n] {
        if {![regexp {^frame \S+ learn } [string trim $line]]} {
            continue
        }
        set words [string trim $line]
        if {[llength $words] != 16} {
            error "frames: garbled line: $line"
        }
        set row [dict create frame [lindex $words 1]]
        foreach {name value} [lrange $words 2 end] expected $fields {
            if {$name ne $expected || ![string is double -strict $value]} {
                error "frames: garbled line: $line"
            }
            dict set row $name $value
        }
        if {![string is integer -strict [dict get $row frame]]} {
            error "frames: garbled line: $line"
        }
        foreach flag {learn dim qmax qmin} {
            if {[dict get $row $flag] ni {0 1}} {
                error "frames: $flag is not 0 or 1: $line"
            }
        }
        lappend table $row
    }
    if {[llength $table] == 0} {
        error "frames: no frame lines in $path"
    }
    return $table
}

# Split the run into its steady and step segments
# A segment runs from the first frame of a new light level with learning off
# to the frame before learning starts again, or to the end of the run.
proc frames::segments {table} {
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
            error "frames: the run does not start by learning"
        }
        if {$current eq "" && $dim != $level} {
            set current [dict create direction [expr {$dim > $level ? "up" : "down"}] rows {}]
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

# Count the frames to clear a step
# The count is the number of the last flagged frame after the step, so a flag
# that comes back still counts, and it is 0 when the step frame is missed.
proc frames::clearing {rows flag} {
    if {![dict get [lindex $rows 0] $flag]} {
        return 0
    }
    set last 0
    set number 0
    foreach row $rows {
        incr number
        if {[dict get $row $flag]} {
            set last $number
        }
    }
    return $last
}

# Work out the cell figures
proc frames::figures {table} {
    lassign [segments $table] steady steps
    if {[llength $steady] == 0} {
        error "frames: no steady frames"
    }

    set false_flags 0
    foreach row $steady {
        incr false_flags [expr {[dict get $row qmax] + [dict get $row qmin]}]
    }

    set result [dict create]
    set steps_mv {}
    foreach step $steps {
        set direction [dict get $step direction]
        set rows [dict get $step rows]
        set flag [expr {$direction eq "up" ? "qmax" : "qmin"}]
        set wrong [expr {$direction eq "up" ? "qmin" : "qmax"}]
        if {[dict exists $result ${direction}_frames]} {
            error "frames: two $direction steps"
        }
        dict set result ${direction}_frames [clearing $rows $flag]
        foreach row $rows {
            incr false_flags [dict get $row $wrong]
        }

        set first [dict get [lindex $rows 0] frame]
        set before [lsearch -inline -index 1 $table [expr {$first - 1}]]
        if {$before eq ""} {
            error "frames: no frame before the step at frame $first"
        }
        set change [expr {1000.0 * ([dict get [lindex $rows 0] vp] - [dict get $before vp])}]
        lappend steps_mv [expr {$direction eq "up" ? $change : -$change}]
    }
    foreach direction {up down} {
        if {![dict exists $result ${direction}_frames]} {
            error "frames: no $direction step"
        }
    }

    dict set result false_flags $false_flags
    dict set result asymmetry [expr {abs([dict get $result up_frames] - [dict get $result down_frames])}]
    dict set result step_mv $steps_mv
    return $result
}

# Format the frame table
proc frames::table {table} {
    set lines [list [format "%5s %5s %3s %8s %8s %8s %5s %5s" frame learn dim vp vmax vmin q_max q_min]]
    foreach row $table {
        lappend lines [format "%5d %5d %3d %8.4f %8.4f %8.4f %5d %5d" \
            [dict get $row frame] [dict get $row learn] [dict get $row dim] \
            [dict get $row vp] [dict get $row vmax] [dict get $row vmin] \
            [dict get $row qmax] [dict get $row qmin]]
    }
    return [join $lines \n]
}

# Print the figures of a run folder, or a table with --table LOG
proc frames::main {arguments} {
    if {[lindex $arguments 0] eq "--table"} {
        if {[llength $arguments] != 2} {
            error "usage: frames.tcl --table LOG"
        }
        set table [read_log [lindex $arguments 1]]
        puts [frames::table $table]
        set result [figures $table]
    } else {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "frames: SIGNOFF_DIR is not set"
        }
        set result [figures [read_log [file join $::env(SIGNOFF_DIR) run.log]]]
    }
    foreach name {false_flags up_frames down_frames asymmetry} {
        puts "$name = [dict get $result $name]"
    }
    foreach step [dict get $result step_mv] {
        puts [format "step_mv = %.2f" $step]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {frames::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
