frequency = 2.4e9
supply = 0.8
load = 50.0

[switch]
on_resistance = 0.0
off_resistance = inf
duty_deg = 180.0
transition_deg = 0.0

[network]
kind = "parallel_filter"
q = 5.0
initial = [0.68, 0.73]
