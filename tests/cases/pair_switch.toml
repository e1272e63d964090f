cell = "pair_switch"
primitive = "abba_pair"
device = "pfet_01v8"
w_um = 1.0
l_um = 0.15
fingers = 3
source = "VDD"
bulk = "VDD"
ground = "VSS"
dummy_gate = "VDD"
gate_contacts = "both"

[a]
name = "MS"
gate = "EN"
drain = "OUT"

[[ring]]
kind = "nwell"
net = "VDD"

[[ring]]
kind = "substrate"
net = "VSS"
