frequency = 2.4e9
supply = 0.8
load = 50.0

[switch
on_resistance = 1.0
