# The series resistors with the substrate on VCMI, which would short the
# divider's tap to the substrate.

cell = "res_substrate_on_vcmi"
primitive = "res_array"
w_um = 1.41
l_um = 10.12
substrate = "VCMI"
ground = "VSS"

rows = [
  "RSP RDH:36",
  "RSN RDH:28 RDL",
]

[[resistor]]
name = "RSP"
count = 14
a = "RP"
b = "BP"
b_edge = "right"

[[resistor]]
name = "RSN"
count = 14
a = "RN"
b = "BN"
b_edge = "right"

[[resistor]]
name = "RDH"
a = "VDD"
b = "VCMI"
segments = 64

[[resistor]]
name = "RDL"
a = "VCMI"
b = "VSS"
segments = 8
start = "bottom"
