# Empty list of end copies
input_capacitance = 3
end_copies = []

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
