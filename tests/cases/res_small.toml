cell = "res_small"
primitive = "res_array"
w_um = 0.35
l_um = 0.51
substrate = "VSS"
ground = "VSS"
rows = ["RA RB:2", "RB:1 RC"]

[[resistor]]
name = "RA"
a = "A"
b = "B"

[[resistor]]
name = "RB"
a = "C"
b = "D"
segments = 3
b_edge = "right"

[[resistor]]
name = "RC"
a = "E"
b = "F"
segments = 2
connect = "parallel"
