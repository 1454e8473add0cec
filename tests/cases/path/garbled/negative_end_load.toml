# Negative end load
input_capacitance = 1
end_load = -4

[[stage]]
gate = "inverter"
