# Two-input NAND at h = 3 (lecture slide "Example")
input_capacitance = 4
end_load = 12

[[stage]]
gate = "nand"
inputs = 2
input_capacitance = 4
