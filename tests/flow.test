# Tests of the controller flow figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches flow.tcl]
set cases [file join [file dirname [info script]] cases]

proc case {name} {
    file join $::cases $name
}

# Routing violations
test route-count "three violations, the router's last count" -body {
    flow::route_violations [case flow_route_drc.rpt] [case flow_route.log]
} -result 3

test route-clean "an empty report after a clean last iteration counts 0" -body {
    flow::route_violations [makeFile {} empty_drc.rpt] [case flow_clean.log]
} -result 0

test route-empty-dirty "an empty report while the router counted 3 fails" -body {
    flow::route_violations [makeFile {} empty_drc.rpt] [case flow_route.log]
} -returnCodes error -result "flow: routing report lists 0 violations, the router counted 3"

test route-mismatch "a report that disagrees with the router's count fails" -body {
    flow::route_violations [case flow_route_drc.rpt] [case flow_clean.log]
} -returnCodes error -result "flow: routing report lists 3 violations, the router counted 0"

test route-garbled "a garbled bbox fails" -body {
    flow::route_violations [case flow_route_garbled.rpt] [case flow_route.log]
} -returnCodes error -match glob -result "flow: garbled routing report line: *36.48OO*"

test route-truncated "a report that stops inside a violation fails" -body {
    flow::route_violations [makeFile "violation type: Short\n\tsrcs: net:a net:b" cut_drc.rpt] [case flow_route.log]
} -returnCodes error -result "flow: routing report ends inside a violation"

test route-missing "a missing report fails" -body {
    flow::route_violations [case no_such_drc.rpt] [case flow_route.log]
} -returnCodes error -match glob -result "flow: no routing report at *"

test route-uncounted "a log without the router's count fails" -body {
    flow::route_violations [makeFile {} empty_drc.rpt] [case flow_uncounted.log]
} -returnCodes error -match glob -result "flow: no router count in *"

# Antenna violations
test antenna-count "two nets, one with two pins" -body {
    flow::antenna_violations [case flow_antenna.rpt] [case flow_route.log]
} -result 2

test antenna-clean "an empty report after a clean check counts 0" -body {
    flow::antenna_violations [makeFile {} empty_antenna.rpt] [case flow_clean.log]
} -result 0

test antenna-empty-dirty "an empty report while the checker found nets fails" -body {
    flow::antenna_violations [makeFile {} empty_antenna.rpt] [case flow_route.log]
} -returnCodes error -result "flow: antenna report lists 0 nets and 0 pins, the checker counted 2 and 3"

test antenna-garbled "a garbled ratio fails" -body {
    flow::antenna_violations [case flow_antenna_garbled.rpt] [case flow_route.log]
} -returnCodes error -match glob -result "flow: garbled antenna report line: *9b.81"

test antenna-missing "a missing report fails" -body {
    flow::antenna_violations [case no_such_antenna.rpt] [case flow_route.log]
} -returnCodes error -match glob -result "flow: no antenna report at *"

test antenna-uncounted "a log without the checker's counts fails" -body {
    flow::antenna_violations [makeFile {} empty_antenna.rpt] [case flow_uncounted.log]
} -returnCodes error -match glob -result "flow: no antenna net count in *"

# Slacks of one corner
test slacks-slow "setup from the max line, hold from the min line" -body {
    flow::read_slacks [case flow_timing_slow.rpt]
} -result {setup 100.0149 hold 0.6088}

test slacks-negative "a negative slack is read with its sign" -body {
    flow::read_slacks [makeFile "worst slack max -0.2500\nworst slack min 0.0300" negative.rpt]
} -result {setup -0.2500 hold 0.0300}

test slacks-unconstrained "an INF slack fails" -body {
    flow::read_slacks [case flow_timing_unconstrained.rpt]
} -returnCodes error -result "flow: garbled timing report line: worst slack max INF"

test slacks-no-hold "a report without the hold slack fails" -body {
    flow::read_slacks [case flow_timing_no_hold.rpt]
} -returnCodes error -match glob -result "flow: no hold slack in *"

test slacks-twice "a report with two setup slacks fails" -body {
    flow::read_slacks [makeFile "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1" twice.rpt]
} -returnCodes error -match glob -result "flow: two setup slacks in *"

test slacks-missing "a missing report fails" -body {
    flow::read_slacks [case no_such_timing.rpt]
} -returnCodes error -match glob -result "flow: no timing report at *"

# Worst slack in either order
test worst-hold-fast "the fast hold slack is the worst, slow corner first" -body {
    flow::worst [dict create slow [flow::read_slacks [case flow_timing_slow.rpt]] \
        fast [flow::read_slacks [case flow_timing_fast.rpt]]]
} -result 0.1126

test worst-hold-fast-reversed "the fast hold slack is the worst, fast corner first" -body {
    flow::worst [dict create fast [flow::read_slacks [case flow_timing_fast.rpt]] \
        slow [flow::read_slacks [case flow_timing_slow.rpt]]]
} -result 0.1126

test worst-setup "a negative setup slack wins over hold" -body {
    flow::worst {slow {setup -0.25 hold 0.6} fast {setup 3.1 hold 0.11}}
} -result -0.25

test worst-setup-reversed "a negative setup slack wins with the checks reversed" -body {
    flow::worst {fast {hold 0.11 setup 3.1} slow {hold 0.6 setup -0.25}}
} -result -0.25

test worst-empty "no slacks fails" -body {
    flow::worst {}
} -returnCodes error -result "flow: no slacks"

# Whole command
test command-no-flow "the command fails and prints no figure where make flow cannot run" -body {
    set script [file normalize [file join [file dirname [info script]] .. benches flow.tcl]]
    set folder [makeDirectory no_project]
    set here [pwd]
    cd $folder
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $script 2>@1} message]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    cd $here
    list $code [regexp -line {^\S+ = } $message]
} -result {1 0}

cleanupTests
