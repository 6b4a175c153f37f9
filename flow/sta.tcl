# Routed msc_logic at one library set, read with the project's SDC and the flow's extracted parasitics

foreach library $::env(MSC_LIBS) {
  read_liberty $library
}
read_db $::env(MSC_RESULTS)/6_final.odb
read_sdc $::env(MSC_SDC)
read_spef $::env(MSC_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# constraints as read, for the derate
write_sdc -no_timestamp $::env(MSC_OUT).sdc
report_units

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Switching activity: 0.1 toggles per clock cycle at every data input, propagated through the logic.
# Only the typical session's power figure is used.
set_power_activity -input -activity 0.1
report_power -digits 6
