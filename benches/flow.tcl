# Controller flow figures

namespace eval flow {
    variable corners {slow fast}
    variable results build/flow/results/sky130hd/begzone_ctrl/base
    variable reports build/flow/reports/sky130hd/begzone_ctrl/base
    variable logs build/flow/logs/sky130hd/begzone_ctrl/base
    variable number {-?[0-9]+(?:\.[0-9]+)?}
}

# Read a whole file
proc flow::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "flow: no $what at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Find the last count that a log reports
proc flow::last_count {path pattern what} {
    set matches [regexp -all -inline -line -- $pattern [read_file $path log]]
    if {[llength $matches] == 0} {
        error "flow: no $what in $path"
    }
    return [lindex $matches end]
}

# Count the detailed router's violations
# The report is empty when the route is clean, so its count must also agree
# with the router's own last count in the log.
proc flow::route_violations {report log} {
    variable number
    set count 0
    set expect type
    foreach line [split [read_file $report "routing report"] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S.*$} $line]} {
            if {$expect ne "type"} {
                error "flow: violation without srcs and bbox before: $line"
            }
            incr count
            set expect srcs
        } elseif {[regexp {^\tsrcs:( +\S+)* *$} $line]} {
            if {$expect ne "srcs"} {
                error "flow: srcs out of place: $line"
            }
            set expect bbox
        } elseif {[regexp "^\\tbbox = \\(($number), ($number)\\) - \\(($number), ($number)\\) on Layer \\S+$" $line]} {
            if {$expect ne "bbox"} {
                error "flow: bbox out of place: $line"
            }
            set expect type
        } else {
            error "flow: garbled routing report line: $line"
        }
    }
    if {$expect ne "type"} {
        error "flow: routing report ends inside a violation"
    }

    set logged [last_count $log {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} "router count"]
    if {$logged != $count} {
        error "flow: routing report lists $count violations, the router counted $logged"
    }
    return $count
}

# Count the nets that break the antenna rules
# The checker writes only the nets that break a rule, so the counts of nets
# and pins must agree with its last summary in the log.
proc flow::antenna_violations {report log} {
    variable number
    set nets 0
    set pins 0
    set area {Gate area|Side area|Cumulative area|Cumulative side area}
    foreach line [split [read_file $report "antenna report"] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Net: \S+$} $line]} {
            incr nets
        } elseif {[regexp {^  Pin: +\S+ \(\S+\)$} $line]} {
            if {$nets == 0} {
                error "flow: antenna pin before any net: $line"
            }
            incr pins
        } elseif {[regexp {^    Layer: \S+$} $line]
                  || [regexp "^      (Partial|Cumulative) area ratio: +$number$" $line]
                  || [regexp "^      Required ratio: +$number \\(($area)\\)( \\(VIOLATED\\))? *$" $line]} {
            if {$pins == 0} {
                error "flow: antenna ratio before any pin: $line"
            }
        } else {
            error "flow: garbled antenna report line: $line"
        }
    }

    set logged_nets [last_count $log {\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} "antenna net count"]
    set logged_pins [last_count $log {\[INFO ANT-0001\] Found ([0-9]+) pin violations\.$} "antenna pin count"]
    if {$logged_nets != $nets || $logged_pins != $pins} {
        error "flow: antenna report lists $nets nets and $pins pins, the checker counted $logged_nets and $logged_pins"
    }
    return $nets
}

# Read the worst setup and hold slacks of one corner
proc flow::read_slacks {report} {
    variable number
    set slacks [dict create]
    foreach line [split [read_file $report "timing report"] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^worst slack (max|min) ($number)$" $line -> kind value]} {
            error "flow: garbled timing report line: $line"
        }
        set check [expr {$kind eq "max" ? "setup" : "hold"}]
        if {[dict exists $slacks $check]} {
            error "flow: two $check slacks in $report"
        }
        dict set slacks $check $value
    }
    foreach check {setup hold} {
        if {![dict exists $slacks $check]} {
            error "flow: no $check slack in $report"
        }
    }
    return $slacks
}

# Pick the worst of the corner slacks
proc flow::worst {slacks} {
    set worst ""
    dict for {corner checks} $slacks {
        dict for {check value} $checks {
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
    }
    if {$worst eq ""} {
        error "flow: no slacks"
    }
    return $worst
}

# Run a command into a log, failing on its exit code
proc flow::run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        error "flow: [lindex $args 0] failed (see $log): $message"
    }
}

# Bring the flow up to date, time it and count its violations
proc flow::main {} {
    variable corners
    variable results
    variable reports
    variable logs

    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/flow_bench"}]
    file mkdir $folder

    puts "flow: bringing the flow run up to date (make flow)"
    run [file join $folder make.log] make flow

    set slacks [dict create]
    foreach corner $corners {
        puts "flow: timing the routed controller at the $corner corner"
        set report [file join $folder timing_$corner.rpt]
        file delete -force $report
        set ::env(FLOW_CORNER) $corner
        set ::env(FLOW_RESULTS) $results
        set ::env(FLOW_REPORT) $report
        run [file join $folder timing_$corner.log] openroad -exit -no_init flow/timing.tcl
        dict set slacks $corner [read_slacks $report]
    }

    puts "flow: counting routing and antenna violations"
    set route_log [file join $logs 5_2_route.log]
    set routing [route_violations [file join $reports 5_route_drc.rpt] $route_log]
    set antenna [antenna_violations [file join $reports drt_antennas.log] $route_log]

    puts "slack_ns = [worst $slacks]"
    foreach corner $corners {
        foreach check {setup hold} {
            puts "${check}_${corner}_ns = [dict get $slacks $corner $check]"
        }
    }
    puts "violations = [expr {$routing + $antenna}]"
    puts "routing_violations = $routing"
    puts "antenna_violations = $antenna"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
