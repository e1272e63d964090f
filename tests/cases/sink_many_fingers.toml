# The sink pair with a thousand million fingers a device.

cell = "sink_many_fingers"
primitive = "abba_pair"
device = "nfet_01v8"
w_um = 24.0
l_um = 4.0
fingers = 1000000000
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
