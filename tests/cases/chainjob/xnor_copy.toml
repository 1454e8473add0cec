# inv_2 ending on an xnor2_1 A copy, whose pin has two side states
input_capacitance = 3.5
end_copies = [{ cell = "sky130_fd_sc_hd__xnor2_1", pin = "A", count = 1 }]

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
