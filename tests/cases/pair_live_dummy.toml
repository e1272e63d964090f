cell = "pair_live_dummy"
primitive = "abba_pair"
device = "nfet_01v8"
w_um = 10.0
l_um = 4.0
fingers = 8
source = "VSS"
bulk = "VSS"
ground = "VSS"
dummy_gate = "VDD"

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
