# The input pair with M1's drain on the common source, which would draw
# eight fingers shorted drain to source.

cell = "pair_drain_on_source"
primitive = "abba_pair"
device = "pfet_01v8"
w_um = 11.0
l_um = 1.0
fingers = 8
source = "TAIL"
bulk = "TAIL"
ground = "VSS"
dummy_gate = "TAIL"

[a]
name = "M1"
gate = "VGP"
drain = "TAIL"

[b]
name = "M2"
gate = "VGN"
drain = "FOLDN"

[[ring]]
kind = "nwell"
net = "TAIL"

[[ring]]
kind = "substrate"
net = "VSS"
