# Routed sar_ctrl at one library corner, with the flow's parasitics

foreach name {CORNER LIBERTY NETLIST SPEF SDC} {
  if { ![info exists ::env($name)] } {
    puts "timing.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sar_ctrl
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

puts "corner $::env(CORNER)"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
