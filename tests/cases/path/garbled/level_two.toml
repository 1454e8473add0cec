# A level of 2
input_capacitance = 3
end_load = 10
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__nand3_1"
pin = "A"
levels = { B = 1, C = 2 }
