# No end load
input_capacitance = 1

[[stage]]
gate = "inverter"
