cell = "pair_diode"
primitive = "abba_pair"
device = "nfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 4
source = "VSS"
bulk = "VSS"
ground = "VSS"
dummy_gate = "VSS"

[a]
name = "MD"
gate = "BIAS"
drain = "BIAS"

[[ring]]
kind = "substrate"
net = "VSS"
