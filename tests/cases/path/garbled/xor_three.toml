# The lecture gives XOR for two inputs only
input_capacitance = 1
end_load = 4

[[stage]]
gate = "xor"
inputs = 3
