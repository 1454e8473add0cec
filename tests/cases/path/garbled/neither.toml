# A stage with neither cell nor gate
input_capacitance = 1
end_load = 4

[[stage]]
gate = "inverter"

[[stage]]
off_path_load = 3
