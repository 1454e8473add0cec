# Levels belong to a cell stage
input_capacitance = 1
end_load = 4

[[stage]]
gate = "nand"
inputs = 2
levels = { B = 1 }
