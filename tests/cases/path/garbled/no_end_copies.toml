# Cell path with neither an end load nor end copies
input_capacitance = 3
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
