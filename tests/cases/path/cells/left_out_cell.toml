# nor2_2, which the corner's model file leaves out
input_capacitance = 3
end_load = 10
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"

[[stage]]
cell = "sky130_fd_sc_hd__nor2_2"
pin = "A"
levels = { B = 0 }
