# inv_2 into nand3_1 A, ending on three inv_2 inputs
input_capacitance = 3
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 3 }]
input_slew_ps = 60

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
off_path_load = 6
off_path_copies = [{ cell = "sky130_fd_sc_hd__nand3_1", pin = "A", count = 2 }]

[[stage]]
cell = "sky130_fd_sc_hd__nand3_1"
pin = "A"
levels = { B = 1, C = 1 }
