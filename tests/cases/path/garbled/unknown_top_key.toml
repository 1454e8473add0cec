# Misspelt end_load
input_capacitance = 1
end_lod = 4

[[stage]]
gate = "inverter"
