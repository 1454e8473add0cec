# a22oi_1 entered at B1 with A1 = A2 = 0 and B2 = 1
input_capacitance = 3
end_load = 10
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__a22oi_1"
pin = "B1"
levels = { A1 = 0, A2 = 0, B2 = 1 }
