cell = "small_array"
primitive = "mim_array"

pattern = [
  "P0 HP HP P1",
  "N1 HN HN N0",
]

[unit]
plate_um = 11.0
pitch_um = 13.0

[dummy]
net = "VSS"

[[group]]
token = "P"
indexed = true
top = "
[[group
token = = "P"
