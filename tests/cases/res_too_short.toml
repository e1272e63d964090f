cell = "res_bad"
primitive = "res_array"
substrate = "VSS"
ground = "VSS"
w_um = 1.41
l_um = 0.505
rows = ["RA"]

[[resistor]]
name = "RA"
a = "A"
b = "B"
