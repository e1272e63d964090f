cell = "pswitch"
primitive = "abba_pair"
device = "pfet_01v8"
w_um = 0.42
l_um = 0.15
fingers = 1
bulk = "VDD"
ground = "VSS"
dummy_gate = "VDD"
gate_contacts = "both"

[a]
name = "MP"
gate = "EN"
drain = "A"
source = "B"

[[ring]]
kind = "nwell"
net = "VDD"

[[ring]]
kind = "substrate"
net = "VSS"
