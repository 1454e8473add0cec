# inv_2 ending on a nand3_1 A copy, whose other inputs take the pin's one state
input_capacitance = 3.5
end_copies = [{ cell = "sky130_fd_sc_hd__nand3_1", pin = "A", count = 1 }]

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
