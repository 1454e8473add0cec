# xnor2_1 A inverting at B = 0, then following at B = 1
input_capacitance = 3.5
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 1 }]

[[stage]]
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
levels = { B = 0 }

[[stage]]
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
levels = { B = 1 }
