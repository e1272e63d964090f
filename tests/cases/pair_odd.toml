cell = "pair_odd"
primitive = "abba_pair"
device = "nfet_01v8"
w_um = 10.0
l_um = 4.0
fingers = 3
source = "VSS"
bulk = "VSS"
ground = "VSS"
dummy_gate = "VSS"

[a]
name = "M3"
gate = "VBN"
drain = "FOLDP"

[b]
name = "M4"
gate = "VBN"
drain = "FOLDN"

[[ring]]
kind = "substrate"
net = "VSS"
