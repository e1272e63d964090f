cell = "dac_series_res"
primitive = "res_array"
w_um = 2.85
l_um = 10.12
substrate = "VSS"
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
