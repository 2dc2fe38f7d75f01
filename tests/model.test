# Known answers of the real-number pixel model
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches clearing.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set image [file join [temporaryDirectory] frame_table.vvp]

# Build the frame table once
proc build_model {} {
    if {[file exists $::image]} {
        return
    }
    puts "model: building the frame table"
    set sources {}
    foreach source {model/begzone_model_parameters.sv model/begzone_pixel_model.sv
                    model/frame_table.sv rtl/begzone_ctrl.sv} {
        lappend sources [file join $::root $source]
    }
    exec iverilog -g2012 -Wall -s frame_table -o $::image {*}$sources 2>@1
}

# Run the model and return its log
proc run_model {args} {
    build_model
    puts "model: running with $args"
    exec vvp -n $::image {*}$args 2>@1
}

# Run the model and return the table of its log
proc model_table {args} {
    set path [makeFile [run_model {*}$args] model.log]
    set table [frames::read_log $path]
    removeFile model.log
    return $table
}

proc model_figures {args} {
    clearing::figures [model_table {*}$args]
}

# Level of one column at one frame
proc level_at {table frame name} {
    dict get [lsearch -inline -index 1 $table $frame] $name
}

# Exact arithmetic: no injection, no drift
# The first plusarg of a name wins, so these go last.
set exact {+injection_max_mv=0 +injection_min_mv=0 +drift_max_mv_per_s=0 +drift_min_mv_per_s=0}

# Clearing counts
# With alpha a and threshold t a 300 mV step stays flagged while 300 (1 - a)^k
# exceeds t: 4 frames at 0.4 and 50 mV, 8 frames at 0.2 and 60 mV.
test default-step "the default parameters clear each step in 4 frames" -body {
    set result [model_figures +stimulus=step]
    lmap name {up_frames down_frames false_flags} {dict get $result $name}
} -result {4 4 0}

test alpha-step "alpha 0.2 and a 60 mV threshold clear each step in 8 frames" -body {
    set result [model_figures +stimulus=step +alpha_max=0.2 +alpha_min=0.2 \
        +set_max_mv=60 +release_max_mv=60 +set_min_mv=60 +release_min_mv=60 {*}$exact]
    lmap name {up_frames down_frames} {dict get $result $name}
} -result {8 8}

test alpha-move "an update moves VMAX by alpha of its distance to V_P" -body {
    set table [model_table +stimulus=step +alpha_max=0.3 {*}$exact]
    format %.2f [expr {1000 * ([level_at $table 34 vmax] - [level_at $table 33 vmax])}]
} -result 90.00

test hot-speed "HOT_SPEED 1 updates a hot bound every other frame, so 7 frames" -body {
    dict get [model_figures +stimulus=step +hot_speed=1 {*}$exact] up_frames
} -result 7

# Hysteresis
# A flagged comparator compares against its release threshold and a clear
# one against its set threshold. With alpha 0.2 the max comparator sees
# 300 * 0.8^(k - 1) mV in frame k, and 40.3 mV in frame 10. With alpha 0.4
# the min comparator sees 300 * 0.6^(k - 1) mV, and 38.9 mV in frame 5.
test release-lower "a release threshold under the set threshold holds the flag longer" -body {
    set result [model_figures +stimulus=step +alpha_max=0.2 +set_max_mv=60 +release_max_mv=40 \
        +set_min_mv=60 +release_min_mv=30 {*}$exact]
    lmap name {up_frames down_frames} {dict get $result $name}
} -result {10 5}

# A clear comparator over its set threshold flags again, so the flag
# chatters: up in frames 1 to 8, 10 and 12, down in frames 1 to 4 and 6.
test release-higher "a release threshold over the set threshold makes the flag chatter" -body {
    set result [model_figures +stimulus=step +alpha_max=0.2 +set_max_mv=40 +release_max_mv=60 \
        +set_min_mv=30 +release_min_mv=60 {*}$exact]
    lmap name {up_frames down_frames} {dict get $result $name}
} -result {12 6}

# Drift and injection
test drift "held bounds drift at their own rates over 30 frames at 30 fps" -body {
    set table [model_table +stimulus=step +alpha_max=0 +alpha_min=0 \
        +drift_max_mv_per_s=10 +drift_min_mv_per_s=-5 {*}$exact]
    lmap name {vmax vmin} {
        format %.2f [expr {1000 * ([level_at $table 31 $name] - [level_at $table 1 $name])}]
    }
} -result {10.00 -5.00}

test drift-fps "the same 30 frames at 15 fps drift twice as far" -body {
    set table [model_table +stimulus=step +alpha_max=0 +alpha_min=0 \
        +drift_max_mv_per_s=10 +fps=15 {*}$exact]
    format %.2f [expr {1000 * ([level_at $table 31 vmax] - [level_at $table 1 vmax])}]
} -result 20.00

test injection "twelve learning updates leave injection / alpha times 1 - 0.6^12" -body {
    set table [model_table +stimulus=step +injection_max_mv=2 +injection_min_mv=-1 {*}$exact]
    lmap name {vmax vmin} {
        format %.2f [expr {1000 * ([level_at $table 13 $name] - 0.9)}]
    }
} -result {4.99 -2.49}

# Noise
test noise-sigma "V_P noise has the sigma asked for, within a fifth" -body {
    set table [model_table +stimulus=step +noise_mv=5 +seed=7]
    set sum 0.0
    foreach row $table {
        set error [expr {[dict get $row vp] - 0.9 - 0.3 * [dict get $row dim]}]
        set sum [expr {$sum + $error ** 2}]
    }
    set sigma [expr {1000 * sqrt($sum / [llength $table])}]
    expr {$sigma > 4.0 && $sigma < 6.0}
} -result 1

test noise-seed "a seed repeats its noise and another seed does not" -body {
    set first [run_model +stimulus=ramp +noise_mv=5 +seed=7]
    set again [run_model +stimulus=ramp +noise_mv=5 +seed=7]
    set other [run_model +stimulus=ramp +noise_mv=5 +seed=8]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

# Parameter file
test file-values "a parameter file sets the parameters" -body {
    set path [makeFile "# alpha and thresholds\nalpha_max = 0.2\nalpha_min=0.2\n\ninjection_max_mv = 0\ninjection_min_mv = 0\ndrift_max_mv_per_s = 0\ndrift_min_mv_per_s = 0  # held\nset_max_mv = 60\nrelease_max_mv = 60\nset_min_mv = 60\nrelease_min_mv = 60\n" model.txt]
    set result [model_figures +stimulus=step +parameters=$path]
    removeFile model.txt
    lmap name {up_frames down_frames} {dict get $result $name}
} -result {8 8}

test file-plusarg "a plusarg wins over the file" -body {
    set path [makeFile "alpha_max = 0.2\n" model.txt]
    set table [model_table +stimulus=step +parameters=$path +alpha_max=0.3 {*}$exact]
    removeFile model.txt
    format %.2f [expr {1000 * ([level_at $table 34 vmax] - [level_at $table 33 vmax])}]
} -result 90.00

test bad-name "an unknown name in the file fails" -body {
    set path [makeFile "alpha = 0.2\n" model.txt]
    set code [catch {run_model +stimulus=step +parameters=$path} message]
    removeFile model.txt
    list $code [string match "*unknown parameter alpha in*" $message]
} -result {1 1}

test bad-value "a garbled value fails" -body {
    set path [makeFile "alpha_max = 0,2\n" model.txt]
    set code [catch {run_model +stimulus=step +parameters=$path} message]
    removeFile model.txt
    list $code [string match "*garbled value*" $message]
} -result {1 1}

test bad-line "a line with no value fails" -body {
    set path [makeFile "alpha_max 0.2\n" model.txt]
    set code [catch {run_model +stimulus=step +parameters=$path} message]
    removeFile model.txt
    list $code [string match "*garbled line*" $message]
} -result {1 1}

test bad-file "a missing file fails" -body {
    list [catch {run_model +stimulus=step +parameters=[file join [temporaryDirectory] no_such.txt]} message] \
        [string match "*no parameter file*" $message]
} -result {1 1}

test bad-plusarg "a garbled plusarg fails" -body {
    list [catch {run_model +stimulus=step +fps=fast} message] [string match "*garbled plusarg*" $message]
} -result {1 1}

test bad-stimulus "an unknown stimulus fails" -body {
    list [catch {run_model +stimulus=flash} message] [string match "*no stimulus named flash*" $message]
} -result {1 1}

# Plusarg names
# The short file holds steady_frames, and every other parameter is given
# at its default on the command line.
test plusarg-known "every known plusarg runs" -body {
    set log [run_model +stimulus=steady +parameters=[file join $root tests cases model_short.txt] \
        +alpha_max=0.4 +alpha_min=0.4 +injection_max_mv=-0.4 +injection_min_mv=-0.4 \
        +drift_max_mv_per_s=-1.2 +drift_min_mv_per_s=1.2 +set_max_mv=50 +release_max_mv=49.8 \
        +set_min_mv=50 +release_min_mv=49.8 +noise_mv=0 +seed=1 +fps=30 +hot_speed=0 \
        +cold_speed=2 +step_mv=300]
    regexp -line {^model: 13 frames$} $log
} -result 1

test plusarg-unknown "a misspelled plusarg fails" -body {
    list [catch {run_model +stimulus=step +alpha_maximum=0.38} message] \
        [string match "*unknown plusarg +alpha_maximum=0.38*" $message]
} -result {1 1}

test plusarg-garbled "a plusarg with no value or no name fails" -body {
    lmap argument {+alpha_max +=1} {
        list [catch {run_model +stimulus=step $argument} message] \
            [string match "*garbled plusarg $argument*" $message]
    }
} -result {{1 1} {1 1}}

file delete -force $image
cleanupTests
