# inv_2 into nand3_1 B with A and C tied high, 1.5 fF and two inv_2 copies beside the path and one
# inv_2 copy at its end
input_capacitance = 3.5
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 1 }]

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
off_path_load = 1.5
off_path_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 2 }]

[[stage]]
cell = "sky130_fd_sc_hd__nand3_1"
pin = "B"
levels = { A = 1, C = 1 }
