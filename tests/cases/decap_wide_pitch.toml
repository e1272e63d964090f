# The VCMI decoupling array with its units 1 km apart.

cell = "decap_wide_pitch"
primitive = "mim_array"

pattern = [
  "C C C C",
  "C C C C",
]

[unit]
plate_um = 11.0
pitch_um = 1e9
# was 13.0

[dummy]
net = "VSS"

[[group]]
token = "C"
top = "VCMI"
bottom = "VSS"
side = "left"
mirror = "C"
