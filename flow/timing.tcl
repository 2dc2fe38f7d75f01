# Controller timing at one corner

# Read the run settings
foreach name {FLOW_CORNER FLOW_RESULTS FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set report $::env(FLOW_REPORT)
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

# Pick the corner's Liberty
# These are the SLOW_LIB_FILES and FAST_LIB_FILES of flow/config.mk.
set libraries {
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}
if {![dict exists $libraries $corner]} {
    puts stderr "timing: no corner named $corner"
    exit 1
}
set liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib [dict get $libraries $corner]]

# Load the routed design
read_db [file join $results 6_final.odb]
read_liberty $liberty
read_sdc [file join [file dirname [info script]] begzone_ctrl.sdc]
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Write the worst setup and hold slacks
puts "timing: $corner corner, [file tail $liberty]"
file delete -force $report
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
