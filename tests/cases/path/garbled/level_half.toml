# A level of 0.5
input_capacitance = 3
end_load = 10
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
levels = { B = 0.5 }
