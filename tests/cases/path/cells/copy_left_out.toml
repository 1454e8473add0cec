# Off-path copies of a cell that the model file leaves out
input_capacitance = 3
end_load = 10
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
off_path_copies = [
  { cell = "sky130_fd_sc_hd__nor2_2", pin = "A", count = 1 },
]
