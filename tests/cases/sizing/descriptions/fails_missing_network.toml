frequency = 2.4e9
supply = 0.8
load = 50.0

[switch]
on_resistance = 1.0
off_resistance = 1e4
duty_deg = 180.0
transition_deg = 0.0
