# Off-path load ahead of a stage that gives no input capacitance
input_capacitance = 5
end_load = 90

[[stage]]
gate = "inverter"
off_path_load = 15

[[stage]]
gate = "inverter"
