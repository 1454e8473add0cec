# End copy with a misspelt key
input_capacitance = 3
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pins = "A", count = 1 }]
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
