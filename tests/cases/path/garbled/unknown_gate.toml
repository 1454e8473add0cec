# Not a gate of Table 1
input_capacitance = 1
end_load = 4

[[stage]]
gate = "aoi"
inputs = 2
