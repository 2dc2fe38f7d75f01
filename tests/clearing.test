# Tests of the frames to clear every step of a frame table
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches clearing.tcl]
set cases [file join [file dirname [info script]] cases]

proc figures_of {name} {
    clearing::figures [frames::read_log [file join $::cases $name]]
}

# One step each way
test step-list "each step with its frame and count" -body {
    dict get [figures_of model_step.log] steps
} -result {{up 6 4} {down 14 3}}

test step-figures "slowest step each way, none unflagged, no false flags" -body {
    set result [figures_of model_step.log]
    lmap name {up_frames down_frames unflagged_steps false_flags} {dict get $result $name}
} -result {4 3 0 0}

test step-cell-count "the cell bench's own count agrees on the same tables" -body {
    lmap name {model_step.log cell_clean.log cell_down_first.log} {
        set table [frames::read_log [file join $cases $name]]
        set ours [clearing::figures $table]
        set cell [frames::figures $table]
        expr {[dict get $ours up_frames] == [dict get $cell up_frames]
              && [dict get $ours down_frames] == [dict get $cell down_frames]}
    }
} -result {1 1 1}

# Several steps, the slowest in either order
test pulse-list "a pulse gives a step each way every period" -body {
    dict get [figures_of model_pulse.log] steps
} -result {{up 5 3} {down 9 2} {up 14 5} {down 20 0}}

test pulse-slowest "slowest up step last" -body {
    set result [figures_of model_pulse.log]
    lmap name {up_frames down_frames unflagged_steps} {dict get $result $name}
} -result {5 2 1}

test pulse-slowest-first "slowest up step first" -body {
    set result [figures_of model_pulse_reversed.log]
    lmap name {up_frames down_frames unflagged_steps} {dict get $result $name}
} -result {5 2 1}

# False flags and flags that come back
test false-flags "a steady flag and a wrong-polarity flag are false flags" -body {
    dict get [figures_of model_false.log] false_flags
} -result 2

test false-return "a flag that returns counts to its last frame" -body {
    dict get [figures_of model_false.log] up_frames
} -result 4

test ramp-no-steps "a ramp has no steps, and its flags are false flags" -body {
    set result [figures_of model_ramp.log]
    list [dict get $result steps] [dict exists $result up_frames] [dict get $result false_flags]
} -result {{} 0 1}

# Bad inputs
test bad-missing "a missing table fails" -body {
    figures_of no_such_table.log
} -returnCodes error -match glob -result "frames: no log at *"

test bad-truncated "a line cut short fails" -body {
    figures_of model_truncated.log
} -returnCodes error -match glob -result "frames: garbled line: *"

test bad-no-learn "a table that does not start by learning fails" -body {
    figures_of model_no_learn.log
} -returnCodes error -result "clearing: the run does not start by learning"

test bad-command "the command fails with no table" -body {
    list [catch {exec tclsh [file join [file dirname [info script]] .. benches clearing.tcl]} message] \
        [string match "*usage: clearing.tcl*" $message]
} -result {1 1}

test command-output "the command prints the steps and figures" -body {
    exec tclsh [file join [file dirname [info script]] .. benches clearing.tcl] [file join $cases model_step.log]
} -result "step up at frame 6: 4 frames to clear
step down at frame 14: 3 frames to clear
up_frames = 4
down_frames = 3
unflagged_steps = 0
false_flags = 0"

cleanupTests
