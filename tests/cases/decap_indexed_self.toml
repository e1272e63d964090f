cell = "decap_indexed_self"
primitive = "mim_array"
pattern = ["C0 C1"]

[unit]
plate_um = 11.0
pitch_um = 13.0

[dummy]
net = "VSS"

[[group]]
token = "C"
indexed = true
top = "VCMI"
bottom = "B"
side = "left"
mirror = "C"
