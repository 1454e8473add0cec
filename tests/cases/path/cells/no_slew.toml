# A path of cells without its input slew
input_capacitance = 3
end_load = 10

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
