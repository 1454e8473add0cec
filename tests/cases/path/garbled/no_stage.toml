# No stage at all
input_capacitance = 1
end_load = 4
