# Two inv_2 stages ending on one more inv_2, with no input slew of its own
input_capacitance = 3.5
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 1 }]

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
