# nand3_1 A with C low, which holds the output high
input_capacitance = 1.7
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 1 }]

[[stage]]
cell = "sky130_fd_sc_hd__nand3_1"
pin = "A"
levels = { B = 1, C = 0 }
