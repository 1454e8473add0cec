# A key that no stage takes
input_capacitance = 1
end_load = 4

[[stage]]
gate = "inverter"
fanout = 4
