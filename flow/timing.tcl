# one corner a session, so no latency mixes corners
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)
report_parasitic_annotation

check_setup -verbose
report_checks -path_delay $::env(TIMING_CHECK) -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay $::env(TIMING_CHECK) -to [get_ports {seg[*]}] -format full_clock_expanded -digits 3
report_worst_slack -$::env(TIMING_CHECK) -digits 3

if { $::env(TIMING_CHECK) == "max" } {
  check_antennas
}
