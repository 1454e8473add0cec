# a22oi_1 B1 without levels
input_capacitance = 3
end_load = 10
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__a22oi_1"
pin = "B1"
