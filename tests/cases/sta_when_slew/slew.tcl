# Slew of a conditional timing group

# Take the netlist from CASE_NETLIST, and call disable_false_when when CASE_DISABLE is 1
foreach name {CASE_NETLIST CASE_DISABLE} {
  if {![info exists env($name)]} {
    puts "slew.tcl: $name is not set"
    exit 1
  }
}
read_liberty two_groups.lib
read_verilog $env(CASE_NETLIST)
link_design chain
if {$env(CASE_DISABLE)} {
  source ../../../sta/false_when.tcl
  puts "disabled [disable_false_when]"
}
set_input_transition 0.01 [get_ports in]
set_load 0.001 [get_ports out]
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -fields {slew input_pins} -digits 4
