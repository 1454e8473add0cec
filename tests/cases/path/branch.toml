# Two inverters, the first driving 15 + 15 with one on the path (slide "Paths that Branch")
input_capacitance = 5
end_load = 90

[[stage]]
gate = "inverter"
input_capacitance = 5
off_path_load = 15

[[stage]]
gate = "inverter"
input_capacitance = 15
