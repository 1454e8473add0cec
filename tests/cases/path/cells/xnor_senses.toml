# xnor2_1 A inverting (B = 0), then following (B = 1)
input_capacitance = 3
end_load = 8
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
levels = { B = 0 }

[[stage]]
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
levels = { B = 1 }
