frequency = 2.4e9
supply = 0.8
load = 50.0

[switch]
on_resistance = 1.0
off_resistance = 1e4
duty_deg = 180.0
transition_deg = 10.0

[network]
kind = "netlist"
load = "RL"
supply = "VDD"
free = ["CS", "LS"]
netlist = """
VDD vdd 0 0.8
LF vdd d choke
S1 d 0 switch
CS d 0 0.25p
LS d x 20n
C0 x o 0.265p
RL o 0 50
"""
