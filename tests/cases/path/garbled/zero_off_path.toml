# Zero off-path load
input_capacitance = 1
end_load = 4

[[stage]]
gate = "inverter"
input_capacitance = 1
off_path_load = 0
