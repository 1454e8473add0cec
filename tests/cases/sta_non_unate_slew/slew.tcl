# Slew of a non_unate timing group

# Report the path for both input edges
read_liberty non_unate.lib
read_verilog chain.v
link_design chain
set_input_transition 0.01 [get_ports in]
set_load 0.001 [get_ports out]
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -fields {slew input_pins} -digits 4
report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] -fields {slew input_pins} -digits 4
