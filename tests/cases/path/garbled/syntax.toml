# Two equals signs
input_capacitance = 1
end_load = 4
input_slew_ps = = 30

[[stage]]
gate = "inverter"
