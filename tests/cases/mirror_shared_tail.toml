# two legs meet on one diffusion: R then 4 would join XREF and X4
cell = "mirror_shared_tail"
primitive = "trim_mirror"
input = "IBIAS"
output = "OUT"
ground = "VSS"
trim = ["TRIM0", "TRIM1", "TRIM2", "TRIM3"]

units = """
F F R 4 4 R F F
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
