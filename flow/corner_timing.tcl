# Controller timing at one corner

# load the routed controller and its constraints
read_db $::env(FLOW_ODB)
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# extract the routed wiring at this corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_REPORT_DIR)/$::env(FLOW_CORNER).spef
read_spef $::env(FLOW_REPORT_DIR)/$::env(FLOW_CORNER).spef

# keep the constraints as timed
write_sdc -no_timestamp $::env(FLOW_REPORT_DIR)/$::env(FLOW_CORNER).sdc

# report the paths
set paths $::env(FLOW_REPORT_DIR)/$::env(FLOW_CORNER)_paths.rpt
report_parasitic_annotation -report_unannotated > $paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded >> $paths
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $paths

# write the worst slacks
set summary [open $::env(FLOW_REPORT_DIR)/$::env(FLOW_CORNER).rpt w]
puts $summary "corner $::env(FLOW_CORNER)"
foreach liberty $::env(FLOW_LIBERTY) {
    puts $summary "liberty [file tail $liberty]"
}
puts $summary "rc [file tail $::env(FLOW_RCX_RULES)]"
close $summary
report_worst_slack -max -digits 4 >> $::env(FLOW_REPORT_DIR)/$::env(FLOW_CORNER).rpt
report_worst_slack -min -digits 4 >> $::env(FLOW_REPORT_DIR)/$::env(FLOW_CORNER).rpt
