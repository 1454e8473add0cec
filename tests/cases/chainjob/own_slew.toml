# inv_2 with an input slew of its own
input_capacitance = 3.5
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 1 }]
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
