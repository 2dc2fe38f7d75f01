# Comparator idle state after the offset bench's frame gap
package require tcltest
namespace import ::tcltest::*

set case [file join [file dirname [info script]] cases idle_gap.sp]
set root [file normalize [file join [file dirname [info script]] ..]]

# Run the deck with a gap and return its idle figures
proc idle_figures {stop_time} {
    foreach name {PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "idle: $name is not set"
        }
    }
    set kit [file join $::env(PDK_ROOT) sky130A]
    set library [file join $kit libs.tech combined sky130.lib.spice]
    set cells [file join $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set comparator [file join $::root build xschem comparator.spice]
    foreach path [list $library $cells $comparator] {
        if {![file readable $path]} {
            error "idle: no file at $path"
        }
    }
    set stream [open $::case]
    set body [read $stream]
    close $stream

    puts "idle: running the idle deck to $stop_time s"
    set header "* idle gap to $stop_time\n.lib $library tt\n.include $cells\n.include $comparator\n"
    set deck [makeFile "$header[string map [list STOP_TIME $stop_time] [join [lrange [split $body \n] 1 end] \n]]" idle_$stop_time.sp]
    set log [exec ngspice -b $deck 2>@1]
    removeFile idle_$stop_time.sp

    set figures [dict create]
    foreach node {tail foot stop pair_n} {
        if {![regexp "(?n)^operating $node (\\S+)$" $log -> at_op]
            || ![regexp "(?n)^gap $node (\\S+)$" $log -> after_gap]
            || ![string is double -strict $at_op] || ![string is double -strict $after_gap]} {
            error "idle: no $node line at $stop_time s"
        }
        dict set figures $node [list $at_op $after_gap]
    }
    if {![regexp {(?n)^decision tail (\S+)$} $log -> low] || ![string is double -strict $low]} {
        error "idle: no decision line at $stop_time s"
    }
    dict set figures decision_tail $low
    return $figures
}

# Largest difference of the floating nodes between the gap and the operating point
proc largest_gap_error {figures} {
    set largest 0.0
    foreach node {tail foot stop pair_n} {
        lassign [dict get $figures $node] at_op after_gap
        set largest [expr {max($largest, abs($after_gap - $at_op))}]
    }
    return $largest
}

test frame-gap "one 30 fps frame after a decision the idle nodes are within 5 mV of the operating point" -body {
    set figures [idle_figures 35.3353m]
    puts "idle: [dict get $figures tail] V on TAIL (operating point, after the gap)"
    list [expr {[dict get $figures decision_tail] < 0.6}] [expr {[largest_gap_error $figures] < 0.005}]
} -result {1 1}

test short-gap "10 us after a decision TAIL is still far from the operating point" -body {
    set figures [idle_figures 12u]
    expr {[largest_gap_error $figures] > 0.05}
} -result 1

cleanupTests
