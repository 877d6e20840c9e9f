frequency = 2.4e9
supply = 0.8
load = 50.0

[switch]
gate = [[0.0, 0.0], [30.0, 3.0], [180.0, 3.0], [210.0, 0.0]]
on_conductance = [[0.5, 1e-4], [3.0, 0.5]]
samples = 8

[network]
kind = "l_type_filter"
q = 5.0
feed = "choke"
