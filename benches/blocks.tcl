# Block runs for the command benches

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Read a whole file
proc blocks::slurp {path} {
    if {![file readable $path]} {
        error "blocks: no file at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Write a deck from a bench deck, at the run's corner
# The bench's title is kept, the run's header and cells go above its body,
# its own includes are taken from the project, and the parameters given
# are set after the bench's own so that they win.
proc blocks::deck {bench path parameters} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "blocks: $name is not set"
        }
    }
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [split [slurp [file join $root $bench]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(spice/\S+)$} $line -> include]} {
            set line ".include [file join $root $include]"
        }
        if {[regexp -nocase {^\.end\s*$} $line]} {
            continue
        }
        set line [string map [list {$ROOT} $root] $line]
        lappend body $line
    }
    set text [list [lindex $lines 0] \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include $cells" \
        {*}$body]
    dict for {name value} $parameters {
        lappend text ".param $name=$value"
    }
    lappend text .end
    set stream [open $path w]
    puts $stream [join $text \n]
    close $stream
    return $path
}

# Read the figures that a log prints as "name = number"
# Every name asked for must be there, exactly once.
proc blocks::figures {text names} {
    set result [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $values] == 0} {
            error "blocks: no $name in the log"
        }
        if {[llength $values] > 2} {
            error "blocks: $name is printed more than once"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value]} {
            error "blocks: $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# Run a bench deck at the run's corner and give its figures
proc blocks::simulate {bench label parameters names} {
    set work $::env(SIGNOFF_DIR)
    set deck [deck $bench [file join $work $label.sp] $parameters]
    set log [file join $work $label.log]
    puts "blocks: running $label ([file tail $bench])"
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        error "blocks: $label failed (see $log)\n$message"
    }
    return [figures [slurp $log] $names]
}

# Run several bench decks at once and give their figures in order
# The runs of one command bench go side by side, so that its longest run
# sets its time rather than their sum.
proc blocks::simulate_together {runs} {
    set work $::env(SIGNOFF_DIR)
    set script {status=0; pids=""}
    foreach run $runs {
        lassign $run bench label parameters
        set deck [deck $bench [file join $work $label.sp] $parameters]
        set log [file join $work $label.log]
        puts "blocks: running $label ([file tail $bench])"
        append script "; ngspice -b '$deck' > '$log' 2>&1 & pids=\"\$pids \$!\""
    }
    append script {; for pid in $pids; do wait $pid || status=1; done; exit $status}
    if {[catch {exec sh -c $script} message]} {
        error "blocks: a run failed (see the logs in $work)\n$message"
    }
    set results {}
    foreach run $runs {
        lassign $run bench label parameters names
        lappend results [figures [slurp [file join $work $label.log]] $names]
    }
    return $results
}

# Run the real-number model and give its log
proc blocks::model {label parameters arguments} {
    variable root
    set work $::env(SIGNOFF_DIR)
    set file [file join $work $label.parameters]
    set stream [open $file w]
    dict for {name value} $parameters {
        puts $stream "$name = $value"
    }
    close $stream
    set program [file join $work frame_table.vvp]
    if {![file exists $program]} {
        set sources {}
        foreach source {model/begzone_model_parameters.sv model/begzone_pixel_model.sv
                model/frame_table.sv rtl/begzone_ctrl.sv} {
            lappend sources [file join $root $source]
        }
        puts "blocks: building the model"
        if {[catch {exec iverilog -g2012 -s frame_table -o $program {*}$sources 2>@1} message]} {
            error "blocks: the model does not build\n$message"
        }
    }
    set log [file join $work $label.log]
    puts "blocks: running $label (model)"
    if {[catch {exec vvp -n $program +parameters=$file {*}$arguments >$log 2>@1} message]} {
        error "blocks: $label failed (see $log)\n$message"
    }
    return $log
}
