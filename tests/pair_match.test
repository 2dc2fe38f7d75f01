# Tests of the drawn comparator's match to its schematic
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches pair_match.tcl]

set cases [file join [file dirname [info script]] cases]

test pair_match-known "thresholds paired by case, difference of extracted less schematic" -body {
    lassign [pair_match::compare \
        [pair_match::thresholds [file join $cases pair_match_extracted.log]] \
        [pair_match::thresholds [file join $cases pair_match_schematic.log]]] rows worst
    set out {}
    foreach row [lsort -index 0 $rows] {
        lassign $row case drawn schematic difference
        lappend out $case [format %.3f $difference]
    }
    list $out $worst
} -result {{{ff_hot direction=-1 level=0.15} 4.071 {ff_hot direction=1 level=0.15} 0.191 {tt direction=1 level=0.15} -0.500} {ff_hot direction=-1 level=0.15}}

test pair_match-worst-order "the largest magnitude wins whichever order the cases come in" -body {
    set first [lindex [pair_match::compare {a 50.0 b 44.0} {a 49.0 b 47.0}] 1]
    set second [lindex [pair_match::compare {b 44.0 a 50.0} {b 47.0 a 49.0}] 1]
    set third [lindex [pair_match::compare {a 52.0 b 44.0} {a 49.0 b 45.0}] 1]
    list $first $second $third
} -result {b b a}

test pair_match-missing-case "a case run on one side only fails" -body {
    pair_match::compare {a 50.0 b 44.0} {a 49.0}
} -returnCodes error -match glob -result "*b has no schematic run*"

test pair_match-extra-case "a schematic case with no extracted run fails" -body {
    pair_match::compare {a 50.0} {a 49.0 c 47.0}
} -returnCodes error -match glob -result "*c has no extracted run*"

test pair_match-garbled "an offset line with no threshold fails" -body {
    pair_match::thresholds [file join $cases pair_match_garbled.log]
} -returnCodes error -match glob -result "*no threshold in*"

test pair_match-missing-log "a missing log fails" -body {
    pair_match::thresholds [file join $cases no_such_log.log]
} -returnCodes error -match glob -result "*no log*"

test pair_match-empty "a log with no offset run fails" -body {
    pair_match::thresholds [file join $cases pair_match_empty.log]
} -returnCodes error -match glob -result "*no offset run*"

cleanupTests
