# False-hot rate of one mismatch sample over steady frames

source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] frames.tcl]

namespace eval falsehot {}

# Share of steady frames with either flag raised
proc falsehot::false_hot_rate {table} {
    set steady 0
    set flagged 0
    foreach row $table {
        if {[dict get $row learn]} {
            continue
        }
        incr steady
        if {[dict get $row qmax] || [dict get $row qmin]} {
            incr flagged
        }
    }
    if {$steady == 0} {
        error "falsehot: no steady frames"
    }
    return [list [expr {double($flagged) / $steady}] $flagged $steady]
}

# Larger set less release threshold of the two comparators, magnitude
proc falsehot::worst_hysteresis {thresholds} {
    set worst 0.0
    foreach side {max min} {
        foreach name [list set_${side}_mv release_${side}_mv] {
            if {![dict exists $thresholds $name] || [catch {expr {double([dict get $thresholds $name])}}]} {
                error "falsehot: no number for $name"
            }
        }
        set difference [expr {abs([dict get $thresholds set_${side}_mv] - [dict get $thresholds release_${side}_mv])}]
        set worst [expr {max($worst, $difference)}]
    }
    return $worst
}

proc falsehot::main {} {
    foreach name {SIGNOFF_FPS} {
        if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
            error "falsehot: $name is not set to a number"
        }
    }
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }

    # measure this sample's blocks
    set thresholds [blocks::simulate benches/threshold.sp threshold {level 0.95} \
        {set_max_mv release_max_mv set_min_mv release_min_mv}]
    set hysteresis [worst_hysteresis $thresholds]
    set memory [blocks::simulate benches/memory.sp memory {level 0.95} \
        {alpha injection_mv drift_mv_per_s}]
    set noise [blocks::simulate benches/noise.sp noise {level 0.35} {noise_mv}]

    # run the model over steady frames with this sample's figures
    set parameters $thresholds
    foreach side {max min} {
        dict set parameters alpha_$side [dict get $memory alpha]
        dict set parameters injection_${side}_mv [dict get $memory injection_mv]
        dict set parameters drift_${side}_mv_per_s [dict get $memory drift_mv_per_s]
    }
    dict set parameters noise_mv [dict get $noise noise_mv]
    dict set parameters seed $seed
    dict set parameters fps $::env(SIGNOFF_FPS)
    dict set parameters hot_speed 0
    dict set parameters cold_speed 2
    dict set parameters steady_frames 10000
    set log [blocks::model model_steady $parameters {+stimulus=steady}]
    lassign [false_hot_rate [frames::read_log $log]] rate flagged steady

    # report, the noise being an estimate from .noise
    dict for {name value} $parameters {
        puts "$name = $value"
    }
    puts "falsehot: noise_mv is an estimate from .noise, since ngspice has no periodic noise analysis"
    puts "hysteresis_mv = $hysteresis"
    puts "flagged_frames = $flagged"
    puts "rate = $rate"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch falsehot::main message]} {
        puts stderr $message
        exit 1
    }
}
