# Setup and hold of the routed okerep_control at one corner, with parasitics from that corner's rules
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX_RULES)
set spef $::env(STA_OUT)/okerep_control_$::env(STA_CORNER).spef
write_spef $spef
read_spef $spef

read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

set report $::env(STA_OUT)/timing_$::env(STA_CORNER).rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4 > $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4 >> $report

if {$::env(STA_CORNER) eq "slow"} {
    check_antennas -report_file $::env(STA_OUT)/antenna.rpt
    report_cell_usage
    report_design_area
}
