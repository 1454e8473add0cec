# A NAND without its input count
input_capacitance = 1
end_load = 4

[[stage]]
gate = "nand"
