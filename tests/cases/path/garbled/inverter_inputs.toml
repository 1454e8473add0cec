# An inverter given an input count
input_capacitance = 1
end_load = 4

[[stage]]
gate = "inverter"
inputs = 1
