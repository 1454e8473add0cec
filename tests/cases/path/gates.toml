# One gate of every lecture type
input_capacitance = 2
end_load = 300

[[stage]]
gate = "nand"
inputs = 3

[[stage]]
gate = "nor"
inputs = 3

[[stage]]
gate = "mux"
inputs = 4

[[stage]]
gate = "xor"
inputs = 2

[[stage]]
gate = "inverter"
