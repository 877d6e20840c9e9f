frequency = 2.4e9
supply = 0.8
load = 50.0

[network]
kind = "l_type_filter"
q = 5.0
feed = "choke"
