# Two inv_2 stages ending on one more inv_2, at an input slew of 80 ps
input_capacitance = 3.5
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 1 }]
input_slew_ps = 80

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
