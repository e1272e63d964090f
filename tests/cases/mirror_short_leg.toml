# the 4 leg holds 3 units, which the generator draws and the check refuses
cell = "mirror_short_leg"
primitive = "trim_mirror"
input = "IBIAS"
output = "OUT"
ground = "VSS"
trim = ["TRIM0", "TRIM1", "TRIM2", "TRIM3"]

units = """
F F 8 8 F F R R F F 8 8 F F d
R R 4 d d 2 d 1 d 2 d 4 4 R R
d F F 8 8 F F R R F F 8 8 F F
"""

[mirror]
w_um = 1.0
l_um = 3.0

[cascode]
w_um = 4.0
l_um = 0.5

[switch]
w_um = 1.0
l_um = 0.15
