# Tests of the whole-cell frame figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches frames.tcl]
set cases [file join [file dirname [info script]] cases]

proc figures_of {name} {
    frames::figures [frames::read_log [file join $::cases $name]]
}

# Clean steps
test clean-up "up step flagged in four frames" -body {
    dict get [figures_of cell_clean.log] up_frames
} -result 4

test clean-down "down step flagged in five frames" -body {
    dict get [figures_of cell_clean.log] down_frames
} -result 5

test clean-false "no false flags in a clean run" -body {
    dict get [figures_of cell_clean.log] false_flags
} -result 0

test clean-asymmetry "asymmetry is the difference of the counts" -body {
    dict get [figures_of cell_clean.log] asymmetry
} -result 1

test clean-steps "steps in mV, up first, both positive" -body {
    lmap step [dict get [figures_of cell_clean.log] step_mv] {format %.1f $step}
} -result {300.0 290.0}

# Flags that come back, false and wrong-polarity flags
test return-up "a flag that returns counts to its last frame" -body {
    dict get [figures_of cell_return.log] up_frames
} -result 6

test return-false "steady and wrong-polarity flags are false flags" -body {
    dict get [figures_of cell_return.log] false_flags
} -result 2

test missed-down "a step missed in its first frame counts 0" -body {
    dict get [figures_of cell_missed.log] down_frames
} -result 0

# Steps in the other order
test order-down-first "down step before the up step" -body {
    set result [figures_of cell_down_first.log]
    list [dict get $result up_frames] [dict get $result down_frames] \
        [lmap step [dict get $result step_mv] {format %.1f $step}]
} -result {5 2 {280.0 310.0}}

# Bad inputs
test bad-missing "a missing log fails" -body {
    frames::read_log [file join $cases no_such_run.log]
} -returnCodes error -match glob -result "frames: no log at *"

test bad-garbled "a garbled number fails" -body {
    frames::read_log [file join $cases cell_garbled.log]
} -returnCodes error -match glob -result "frames: garbled line: *"

test bad-empty "a log with no frames fails" -body {
    frames::read_log [file join $cases cell_empty.log]
} -returnCodes error -match glob -result "frames: no frame lines *"

test bad-no-down "a run with no down step fails" -body {
    figures_of cell_no_down.log
} -returnCodes error -result "frames: no down step"

test bad-command "the command fails with no run folder" -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {exec tclsh [file join [file dirname [info script]] .. benches frames.tcl]} message]
    array set ::env $saved
    list $code [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

cleanupTests
