# Chain timing for opcorner chains
foreach name {CHAIN_LIBERTY CHAIN_NETLIST CHAIN_TOP CHAIN_SLEW_NS CHAIN_LOADS} {
  if {![info exists env($name)]} {
    puts "chain.tcl: $name is not set"
    exit 1
  }
}

# Read the library and the chain
if {[catch {
  read_liberty $env(CHAIN_LIBERTY)
  read_verilog $env(CHAIN_NETLIST)
  link_design $env(CHAIN_TOP)
} message]} {
  puts "chain.tcl: cannot read the chain: $message"
  exit 1
}

# Set the input transition and the loads in ns and pF
if {[catch {
  set_cmd_units -time ns -capacitance pF
  set_input_transition $env(CHAIN_SLEW_NS) [get_ports in]
  foreach {net load} $env(CHAIN_LOADS) {
    if {$net == "out"} {
      set_load $load [get_ports out]
    } else {
      set_load $load [get_nets $net]
    }
  }
} message]} {
  puts "chain.tcl: cannot constrain the chain: $message"
  exit 1
}

# Leave the groups whose when is false under the tied side inputs out of the slews as well as the
# arrivals
if {[catch {
  source [file join [file dirname [info script]] false_when.tcl]
  disable_false_when
} message]} {
  puts "chain.tcl: cannot disable the groups that the tied inputs turn off: $message"
  exit 1
}

puts "chain units"
report_units

# Report the arrival at out and every stage's slew, load and arc delay, one input edge at a time.
# Use -rise_from or -fall_from alone, because -from beside either takes the rising input
foreach edge {rise fall} {
  puts "chain input $edge"
  report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports out] \
    -fields {slew cap input_pins} -digits 8
}
puts "chain end"
