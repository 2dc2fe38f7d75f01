# Controller logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Build one test with Icarus
proc build {name sources} {
    global root work
    puts "logic: building $name"
    set command [list iverilog -g2012 -Wall -I [file join $root tb] -s $name -o [file join $work $name.vvp]]
    foreach source $sources {
        lappend command [file join $root $source]
    }
    if {[catch {exec {*}$command 2>@1} message]} {
        error "logic: $name does not build\n$message"
    }
    if {$message ne ""} {
        puts $message
    }
}

# Run one test and return its figure
# The first failures are passed on, the rest stay in the test's log.
proc run {name figure} {
    global work
    puts "logic: running $name"
    set log [file join $work $name.log]
    set status [catch {exec vvp -n [file join $work $name.vvp] >$log 2>@1} message]
    set stream [open $log]
    set text [read $stream]
    close $stream

    set failures [lsearch -all -inline [split $text \n] "FAIL*"]
    foreach line [lrange $failures 0 19] {
        puts $line
    }
    if {[llength $failures] > 20} {
        puts "logic: [expr {[llength $failures] - 20}] more failures in $log"
    }
    if {$status} {
        error "logic: $name stopped with an error (see $log)\n$message"
    }
    if {![regexp -line "^$figure = (\\d+)\$" $text -> value]} {
        error "logic: $name printed no $figure line (see $log)"
    }
    return $value
}

if {[catch {
    build logic_test {model/begzone_model_parameters.sv model/begzone_pixel_model.sv
        rtl/begzone_ctrl.sv tb/logic_test.sv}
    build reset_test {rtl/begzone_ctrl.sv tb/reset_test.sv}
    set failures [run logic_test failures]
    set unknowns [run reset_test unknowns]
} message]} {
    puts stderr $message
    exit 1
}
puts "failures = $failures"
puts "unknowns = $unknowns"
