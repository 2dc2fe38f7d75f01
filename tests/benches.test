# Tests of the block runs and figures of the model and false-hot benches
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches model.tcl]
source [file join [file dirname [info script]] .. benches falsehot.tcl]
set cases [file join [file dirname [info script]] cases]

# Figures printed by a deck
test figures-known "each figure asked for is read with its sign" -body {
    set result [blocks::figures [blocks::slurp [file join $cases memory.log]] {alpha injection_mv}]
    list [dict get $result alpha] [dict get $result injection_mv]
} -result {4.070305e-01 -2.48229e-01}

test figures-missing "a figure that the log lacks fails" -body {
    blocks::figures [blocks::slurp [file join $cases memory.log]] {alpha drift_mv_per_s}
} -returnCodes error -match glob -result "*no drift_mv_per_s*"

test figures-twice "a figure printed twice fails" -body {
    blocks::figures "alpha = 0.4\nalpha = 0.41\n" {alpha}
} -returnCodes error -match glob -result "*more than once*"

test figures-garbled "a figure that is not a number fails" -body {
    blocks::figures "alpha = nan(ind)\n" {alpha}
} -returnCodes error -match glob -result "*not a number*"

test figures-no-log "a missing log fails" -body {
    blocks::slurp [file join $cases no_such.log]
} -returnCodes error -match glob -result "*no file*"

# Decks written at the run's corner
test deck-order "header and cells come first, the given parameters last" -setup {
    set saved_signoff [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /runs/header.spice
    set ::env(SIGNOFF_NETLIST) /runs/cells.spice
} -body {
    set path [blocks::deck benches/noise.sp [makeFile {} deck.sp] {level 0.2}]
    set lines [split [string trim [blocks::slurp $path]] \n]
    list [lindex $lines 1] [lindex $lines 2] \
        [lsearch -inline $lines ".include */spice/bias.spice"] \
        [lindex $lines end-1] [lindex $lines end] \
        [llength [lsearch -all $lines .end]] [llength [lsearch -all $lines ".include spice/*"]]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved_signoff
    removeFile deck.sp
} -match glob -result {{.include /runs/header.spice} {.include /runs/cells.spice} {.include /*/spice/bias.spice} {.param level=0.2} .end 1 0}

test deck-no-header "a deck without the run's header fails" -setup {
    set saved_signoff [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
} -body {
    blocks::deck benches/noise.sp [file join [temporaryDirectory] deck.sp] {}
} -cleanup {
    array set ::env $saved_signoff
} -returnCodes error -match glob -result "*SIGNOFF_HEADER is not set*"

# Clearing counts of model and transistors
test clear-error-down "the down step's difference" -body {
    model::clear_error {up_frames 4 down_frames 6} {up_frames 4 down_frames 3}
} -result 3

test clear-error-order "the larger difference whichever step has it, and either sign" -body {
    list [model::clear_error {up_frames 3 down_frames 6} {up_frames 5 down_frames 5}] \
        [model::clear_error {up_frames 5 down_frames 5} {up_frames 3 down_frames 6}] \
        [model::clear_error {up_frames 7 down_frames 5} {up_frames 4 down_frames 4}]
} -result {2 2 3}

test clear-error-missing "a missing count fails" -body {
    model::clear_error {up_frames 4} {up_frames 4 down_frames 4}
} -returnCodes error -match glob -result "*no down_frames*"

# False-hot share of steady frames
test rate-known "flagged steady frames over steady frames, learning frames left out" -body {
    falsehot::false_hot_rate [frames::read_log [file join $cases falsehot_steady.log]]
} -result {0.5 3 6}

test rate-no-steady "a run that only learns fails" -body {
    falsehot::false_hot_rate [frames::read_log [file join $cases falsehot_learning.log]]
} -returnCodes error -match glob -result "*no steady frames*"

test rate-garbled "a garbled frame line fails" -body {
    falsehot::false_hot_rate [frames::read_log [file join $cases cell_garbled.log]]
} -returnCodes error -match glob -result "*garbled*"

# Worse comparator's set less release threshold
test hysteresis-known "the larger magnitude of the two differences" -body {
    falsehot::worst_hysteresis {set_max_mv 50.0 release_max_mv 47.5 set_min_mv 55.0 release_min_mv 56.0}
} -result 2.5

test hysteresis-order "either comparator and either sign" -body {
    list [falsehot::worst_hysteresis {set_max_mv 50.0 release_max_mv 51.0 set_min_mv 55.0 release_min_mv 59.0}] \
        [falsehot::worst_hysteresis {set_max_mv 46.0 release_max_mv 50.0 set_min_mv 55.0 release_min_mv 54.0}]
} -result {4.0 4.0}

test hysteresis-missing "a missing threshold fails" -body {
    falsehot::worst_hysteresis {set_max_mv 50.0 release_max_mv 50.0 set_min_mv 55.0}
} -returnCodes error -match glob -result "*no number for release_min_mv*"

test hysteresis-garbled "a threshold that is no number fails" -body {
    falsehot::worst_hysteresis {set_max_mv 50.0 release_max_mv nan set_min_mv 55.0 release_min_mv 55.0}
} -returnCodes error -match glob -result "*no number for release_max_mv*"

cleanupTests
