# Inverter driving four copies of itself (lecture slide "Example", FO4)
input_capacitance = 1
end_load = 4

[[stage]]
gate = "inverter"
input_capacitance = 1
