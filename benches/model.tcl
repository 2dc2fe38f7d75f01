# Model against transistors, frames to clear a step

source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] frames.tcl]

namespace eval model {}

# Larger difference of the up and down clearing counts
proc model::clear_error {model transistors} {
    set error 0
    foreach name {up_frames down_frames} {
        foreach figures [list $model $transistors] {
            if {![dict exists $figures $name]} {
                error "model: no $name"
            }
        }
        set error [expr {max($error, abs([dict get $model $name] - [dict get $transistors $name]))}]
    }
    return $error
}

# Model parameters from the block figures
proc model::model_parameters {memory max min step_mv} {
    set parameters [dict create]
    foreach side {max min} {
        dict set parameters alpha_$side [dict get $memory alpha]
        dict set parameters injection_${side}_mv [dict get $memory injection_mv]
        dict set parameters drift_${side}_mv_per_s [dict get $memory drift_mv_per_s]
    }
    dict set parameters set_max_mv [dict get $max set_mv]
    dict set parameters release_max_mv [dict get $max release_mv]
    dict set parameters set_min_mv [dict get $min set_mv]
    dict set parameters release_min_mv [dict get $min release_mv]
    dict set parameters step_mv $step_mv
    dict set parameters fps 30
    dict set parameters hot_speed 0
    dict set parameters cold_speed 2
    return $parameters
}

proc model::main {} {
    # measure the blocks at the corner
    set memory [blocks::simulate benches/memory.sp memory {level 0.95} \
        {alpha injection_mv drift_mv_per_s}]

    # run both thresholds and the transistor step side by side
    lassign [blocks::simulate_together {
        {benches/offset.sp offset_max {direction 1} {set_mv release_mv}}
        {benches/offset.sp offset_min {direction -1} {set_mv release_mv}}
        {benches/cell.sp cell {} {}}
    }] max min
    set transistors [frames::figures [frames::read_log [file join $::env(SIGNOFF_DIR) cell.log]]]
    set steps [dict get $transistors step_mv]
    set step_mv [expr {([lindex $steps 0] + [lindex $steps 1]) / 2.0}]

    # run the model's step with the same figures
    set parameters [model_parameters $memory $max $min [format %.2f $step_mv]]
    set log [blocks::model model_step $parameters {+stimulus=step}]
    set model [frames::figures [frames::read_log $log]]

    # report
    dict for {name value} $parameters {
        puts "$name = $value"
    }
    foreach name {up_frames down_frames} {
        puts "model_$name = [dict get $model $name]"
        puts "transistor_$name = [dict get $transistors $name]"
    }
    puts "clear_error = [clear_error $model $transistors]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr $message
        exit 1
    }
}
