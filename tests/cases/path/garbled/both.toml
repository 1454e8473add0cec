# A stage with both cell and gate
input_capacitance = 1
end_load = 4

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
gate = "inverter"
pin = "A"
