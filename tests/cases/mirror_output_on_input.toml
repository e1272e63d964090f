# The trim mirror with its output on its input net.

cell = "mirror_output_on_input"
primitive = "trim_mirror"
input = "IBIAS"
output = "IBIAS"
ground = "VSS"
trim = ["TRIM0", "TRIM1", "TRIM2", "TRIM3"]

units = """
F F 8 8 F F R R F F 8 8 F F d
R R 4 4 d 2 d 1 d 2 d 4 4 R R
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
