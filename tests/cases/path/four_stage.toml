# Inverter, 2-input NOR, 2-input NAND and inverter from 10 to 20 units, sizes x, y and z to find
# (slide "Path Delay of Complex Logic Gate Network")
input_capacitance = 10
end_load = 20

[[stage]]
gate = "inverter"

[[stage]]
gate = "nor"
inputs = 2

[[stage]]
gate = "nand"
inputs = 2

[[stage]]
gate = "inverter"
