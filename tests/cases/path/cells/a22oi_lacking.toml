# a22oi_1 B1 with A1 = A2 = 1, which holds the output low
input_capacitance = 3
end_load = 10
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"

[[stage]]
cell = "sky130_fd_sc_hd__a22oi_1"
pin = "B1"
levels = { A1 = 1, A2 = 1, B2 = 1 }
