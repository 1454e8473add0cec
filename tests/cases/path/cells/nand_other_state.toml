# nand3_1 A with C low, which is not the pin's one state
input_capacitance = 3
end_load = 10
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__nand3_1"
pin = "A"
levels = { B = 1, C = 0 }
