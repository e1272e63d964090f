# The sink pair without its finger width.

cell = "sink_no_width"
primitive = "abba_pair"
device = "nfet_01v8"
l_um = 4.0
fingers = 14
source = "VSS"
bulk = "VSS"
ground = "VSS"
dummy_gate = "VSS"

[a]
name = "M4"
gate = "VBS"
drain = "FOLDN"

[b]
name = "M3"
gate = "VBS"
drain = "FOLDP"

[[ring]]
kind = "substrate"
net = "VSS"
