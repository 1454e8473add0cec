# Lecture inverter, which the chain job cannot build
input_capacitance = 1
end_load = 4

[[stage]]
gate = "inverter"
