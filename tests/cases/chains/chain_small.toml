# inv_2, a22oi_1 B1, mux2i_1 A0 and inv_2, with off-path copies, an off-path load in fF and end
# copies beside the end load
input_capacitance = 2.4
end_load = 2.5
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 1 }]

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
off_path_copies = [{ cell = "sky130_fd_sc_hd__nand3_1", pin = "A", count = 2 }]

[[stage]]
cell = "sky130_fd_sc_hd__a22oi_1"
pin = "B1"
levels = { A1 = 1, A2 = 0, B2 = 1 }
off_path_load = 1.5

[[stage]]
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A0"
levels = { A1 = 0, S = 0 }

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
