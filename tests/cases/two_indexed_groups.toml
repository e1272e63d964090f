cell = "small_array"
primitive = "mim_array"

pattern = [
  "P0 HP N0 P1",
  "N1 HN HN HN",
]

[unit]
plate_um = 11.0
pitch_um = 13.0

[dummy]
net = "VSS"

[[group]]
token = "P"
indexed = true
top = "TP"
bottom = "BP"
side = "left"
mirror = "N"

[[group]]
token = "N"
indexed = true
top = "TN"
bottom = "BN"
side = "right"
mirror = "P"

[[group]]
token = "HP"
top = "VGP"
bottom = "OUTP"
side = "left"
mirror = "HN"

[[group]]
token = "HN"
top = "VGN"
bottom = "OUTN"
side = "right"
mirror = "HP"
