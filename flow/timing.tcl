# Run through the flow's "run" target, which sets CORNERS, the corners' Liberty and RESULTS_DIR.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

# FINAL LAYOUT AND OWN CONSTRAINTS
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc [file join [file dirname [info script]] sequencer.sdc]
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# REPORTS
set folder $::env(TIMING_DIR)
check_setup -verbose > $folder/check_setup.txt
foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay min_max -group_path_count 5 >> $folder/paths.txt
}

# FIGURES
set figures [open $folder/figures.txt w]
foreach corner $::env(CORNERS) {
    puts $figures "setup $corner [worst_slack -corner $corner -max]"
    puts $figures "hold $corner [worst_slack -corner $corner -min]"
}
puts $figures "antenna_nets [check_antennas]"
close $figures
