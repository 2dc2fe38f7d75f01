# Drawn comparator against its schematic

namespace eval pair_match {}

# Read the threshold of each offset run in a signoff log
# A case is its corner and conditions, for example "ff_hot direction=1 level=0.15".
proc pair_match::thresholds {path} {
    if {![file readable $path]} {
        error "pair_match: no log $path"
    }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream
    set found [dict create]
    foreach line $lines {
        if {![string match "offset *" $line]} {
            continue
        }
        if {![regexp {^offset (.+?): (.*)$} $line -> case figures]
                || ![regexp {(?:^|, )threshold_mv=([-+0-9.eE]+)(?:,|$)} $figures -> value]
                || ![string is double -strict $value]} {
            error "pair_match: no threshold in \"$line\" of $path"
        }
        regsub -all {=([-+0-9]+)\.0(?= |$)} $case {=\1} case
        dict set found $case $value
    }
    if {[dict size $found] == 0} {
        error "pair_match: no offset run in $path"
    }
    return $found
}

# Pair the extracted and schematic thresholds case by case
# Returns the cases, each with both figures and their difference, and the
# case of the largest difference in magnitude.
proc pair_match::compare {extracted schematic} {
    set rows {}
    set worst ""
    set largest -1
    dict for {case drawn} $extracted {
        if {![dict exists $schematic $case]} {
            error "pair_match: $case has no schematic run"
        }
        set difference [expr {$drawn - [dict get $schematic $case]}]
        lappend rows [list $case $drawn [dict get $schematic $case] $difference]
        if {abs($difference) > $largest} {
            set largest [expr {abs($difference)}]
            set worst $case
        }
    }
    foreach case [dict keys $schematic] {
        if {![dict exists $extracted $case]} {
            error "pair_match: $case has no extracted run"
        }
    }
    return [list $rows $worst]
}

# Print one line a case and the largest difference
proc pair_match::report {extracted_log schematic_log} {
    lassign [compare [thresholds $extracted_log] [thresholds $schematic_log]] rows worst
    foreach row [lsort -index 0 $rows] {
        lassign $row case drawn schematic difference
        puts [format "pair_match %s: extracted_mv=%.2f, schematic_mv=%.2f, difference_mv=%+.2f" \
            $case $drawn $schematic $difference]
        if {$case eq $worst} {
            set largest $difference
        }
    }
    puts [format "pair_match largest: difference_mv=%+.2f at %s" $largest $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/pair_match.tcl EXTRACTED_LOG SCHEMATIC_LOG"
        exit 2
    }
    if {[catch {pair_match::report {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
