cell = "res_bad"
primitive = "res_array"
substrate = "VSS"
ground = "VSS"
w_um = 1.41
l_um = 10.12
rows = ["RA:1", "RA:2"]

[[resistor]]
name = "RA"
a = "A"
b = "B"
segments = 3
