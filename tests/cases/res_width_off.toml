cell = "res_bad"
primitive = "res_array"
substrate = "VSS"
ground = "VSS"
w_um = 1.415
l_um = 10.12
rows = ["RA"]

[[resistor]]
name = "RA"
a = "A"
b = "B"
