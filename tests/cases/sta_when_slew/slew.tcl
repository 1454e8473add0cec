# Slew of a disabled timing group in OpenSTA
read_liberty two_groups.lib
read_verilog chain.v
link_design chain
set_input_transition 0.01 [get_ports in]
set_load 0.001 [get_ports out]
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -fields {slew input_pins} -digits 4
