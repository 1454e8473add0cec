# An empty list of stages
input_capacitance = 1
end_load = 4
stage = []
