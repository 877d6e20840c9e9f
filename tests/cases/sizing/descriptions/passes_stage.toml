frequency = 2.4e9
supply = 0.8
load = 50.0
points = 128

[switch]
on_resistance = 6.0
off_resistance = 1e4
duty_deg = 180.0
transition_deg = 20.0

[network]
kind = "stage"
q = 2.0
switch_capacitance = 0.12e-12
gate_drain_capacitance = 10e-15
gate = [[0.0, 0.0], [20.0, 3.3], [180.0, 3.3], [200.0, 0.0]]
feed = { inductance = 5e-9, resistance = 1.5, substrate_capacitance = 40e-15, substrate_resistance = 300.0 }
series = { resistance = 1.5, substrate_capacitance = 85e-15, substrate_resistance = 300.0 }
supply_inductance = 1e-9
supply_resistance = 0.2
bypass = { direct = 40e-12, damped = 40e-12, damping = 3.0 }
initial = { mim = 0.3e-12, excess = 2e-9 }
