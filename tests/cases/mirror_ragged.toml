# the second row holds two places more than the first
cell = "mirror_ragged"
primitive = "trim_mirror"
input = "IBIAS"
output = "OUT"
ground = "VSS"
trim = ["TRIM0", "TRIM1", "TRIM2", "TRIM3"]

units = """
F F R R 8 8 4 4
F R R F d 2 d 1 d 2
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
