# Known answer for the junction droop at the configured gmin
package require tcltest
namespace import ::tcltest::*

set case [file join [file dirname [info script]] cases gmin_droop.sp]

# Work out the droop from the model card
# nfet_01v8 card: jss 2.75e-3 A/m2, jsws 6e-10 A/m on the perimeter less the
# gate edge, njs 1.2928, xtis 2, tnom 30 C. MIM card: 2 fF/um2 on the
# drawn side plus 0.15 um.
proc card_droop_mv {celsius seconds} {
    set boltzmann_q 8.617087e-5
    set nominal [expr {30 + 273.15}]
    set kelvin [expr {$celsius + 273.15}]
    set gap_nominal [expr {1.16 - 7.02e-4 * $nominal ** 2 / ($nominal + 1108)}]
    set gap [expr {1.16 - 7.02e-4 * $kelvin ** 2 / ($kelvin + 1108)}]
    set scale [expr {exp(($gap_nominal / ($boltzmann_q * $nominal) - $gap / ($boltzmann_q * $kelvin)
                          + 2 * log($kelvin / $nominal)) / 1.2928)}]
    set current [expr {(2.75e-3 * 0.1218e-12 + 6e-10 * (1.42 - 0.42) * 1e-6) * $scale}]
    set capacitance [expr {2e-15 * (6.92 + 0.15) ** 2}]
    return [expr {1000 * $current * $seconds / $capacitance}]
}

# Run the deck at several gmin values and return their droops
proc simulated_droops {values} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "gmin: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "gmin: no model library at $library"
    }
    set stream [open $::case]
    set body [read $stream]
    close $stream

    set droops {}
    foreach value $values {
        puts "gmin: running the droop deck at gmin $value"
        set deck [makeFile "* droop at gmin $value\n.lib $library tt\n[string map [list GMIN $value] [join [lrange [split $body \n] 1 end] \n]]" gmin_$value.sp]
        set log [exec ngspice -b $deck 2>@1]
        if {![regexp {(?n)^droop (\S+)$} $log -> droop] || ![string is double -strict $droop]} {
            error "gmin: no droop printed at gmin $value"
        }
        lappend droops $droop
        removeFile gmin_$value.sp
    }
    return $droops
}

set expected [card_droop_mv 70 0.1]

test card-value "the card gives about 71 fA, so 71 mV in 100 ms" -body {
    expr {abs($expected - 71.1) < 1.5}
} -result 1

test droop-gmin "droop within 15 % of the card at 1e-16 and 1e-17 S, and far off at the default" -body {
    lassign [simulated_droops {1e-16 1e-17 1e-12}] fine finer default
    puts "gmin: card $expected mV, simulated $fine, $finer and $default mV"
    list [expr {abs($fine / $expected - 1) < 0.15}] [expr {abs($finer / $expected - 1) < 0.15}] \
        [expr {abs($default / $expected - 1) > 0.5}]
} -result {1 1 1}

cleanupTests
