# inv_2 ending on a nor2_2 input, which the model file leaves out
input_capacitance = 3
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 1 },
              { cell = "sky130_fd_sc_hd__nor2_2", pin = "A", count = 1 }]
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
