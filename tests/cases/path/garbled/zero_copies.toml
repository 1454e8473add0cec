# Zero copies of an off-path pin
input_capacitance = 3
end_load = 10
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
off_path_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 0 }]
