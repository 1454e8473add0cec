# Negative input capacitance of a stage as built
input_capacitance = 1
end_load = 4

[[stage]]
gate = "inverter"
input_capacitance = -2
