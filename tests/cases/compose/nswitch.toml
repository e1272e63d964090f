cell = "nswitch"
primitive = "abba_pair"
device = "nfet_01v8"
w_um = 0.42
l_um = 0.15
fingers = 1
bulk = "VSS"
ground = "VSS"
dummy_gate = "VSS"
gate_contacts = "both"

[a]
name = "MN"
gate = "EN"
drain = "A"
source = "B"

[[ring]]
kind = "substrate"
net = "VSS"
