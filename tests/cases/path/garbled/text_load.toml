# End load given as text
input_capacitance = 1
end_load = "4 fF"

[[stage]]
gate = "inverter"
