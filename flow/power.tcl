# Routed sar_ctrl power at typical from the simulated conversion sequence

foreach name {LIBERTY NETLIST SPEF SDC VCD SCOPE} {
  if { ![info exists ::env($name)] } {
    puts "power.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sar_ctrl
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

read_vcd -scope $::env(SCOPE) $::env(VCD)
report_activity_annotation
report_power -digits 4
