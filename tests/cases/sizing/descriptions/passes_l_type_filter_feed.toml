frequency = 2.4e9
supply = 0.8
load = 50.0
points = 64

[switch]
on_resistance = 2.0
off_resistance = 1e4
duty_deg = 180.0
transition_deg = 20.0

[network]
kind = "l_type_filter"
q = 5.0
feed_h = 5e-9
