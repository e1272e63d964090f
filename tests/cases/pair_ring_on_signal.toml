# The input pair with its substrate ring on FOLDP, which would tie the
# fold node to the substrate.

cell = "pair_ring_on_signal"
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
drain = "FOLDP"

[b]
name = "M2"
gate = "VGN"
drain = "FOLDN"

[[ring]]
kind = "nwell"
net = "TAIL"

[[ring]]
kind = "substrate"
net = "FOLDP"
