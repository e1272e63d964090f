cell = "pair_cascode"
primitive = "abba_pair"
device = "nfet_01v8"
w_um = 4.0
l_um = 0.5
fingers = 4
bulk = "VSS"
ground = "VSS"
dummy_gate = "VSS"
gate_contacts = "both"

[a]
name = "M5"
gate = "VCN"
drain = "OUTN"
source = "FOLDP"

[b]
name = "M6"
gate = "VCN"
drain = "OUTP"
source = "FOLDN"

[[ring]]
kind = "substrate"
net = "VSS"
