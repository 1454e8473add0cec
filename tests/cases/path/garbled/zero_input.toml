# Zero path input capacitance
input_capacitance = 0
end_load = 4

[[stage]]
gate = "inverter"
