# inv_2 entered at a pin it does not have
input_capacitance = 3.5
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 1 }]

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "B"
