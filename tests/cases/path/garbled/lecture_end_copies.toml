# Lecture inverter ending on copies of a cell pin
input_capacitance = 1
end_copies = [{ cell = "sky130_fd_sc_hd__inv_2", pin = "A", count = 4 }]

[[stage]]
gate = "inverter"
