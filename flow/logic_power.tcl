read_liberty $::env(POWER_LIB)
read_verilog $::env(POWER_NETLIST)
link_design ramp_logic
read_sdc $::env(POWER_SDC)

# wire parasitics only where a routed spef is given
if { [info exists ::env(POWER_SPEF)] && $::env(POWER_SPEF) != "" } {
  read_spef $::env(POWER_SPEF)
  report_parasitic_annotation
}

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation
report_power -digits 6
