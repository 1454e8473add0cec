# A cell of a kit that the model file does not hold
input_capacitance = 3
end_load = 10
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"

[[stage]]
cell = "sky130_fd_sc_nokit__inv_2"
pin = "A"
