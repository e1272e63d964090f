cell = "res_bad"
primitive = "res_array"
substrate = "VSS"
ground = "VSS"
w_um = 1.41
l_um = 10.12
rows = ["RA:1", "RA:1"]

[[resistor]]
name = "RA"
a = "A"
b = "B"
segments = 2
connect = "parallel"
