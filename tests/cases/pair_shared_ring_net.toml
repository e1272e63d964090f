# A small pfet pair whose n-well ring and substrate ring sit on one net, so
# the ring check must tell the two loops of VSS apart. No circuit ties a
# pfet's well to ground, and tumbl build refuses it. The case is for the
# check alone, drawn by the generator without the description's validation.

cell = "pair_shared_ring_net"
primitive = "abba_pair"
device = "pfet_01v8"
w_um = 2.0
l_um = 0.5
fingers = 2
source = "VDD"
bulk = "VSS"
ground = "VSS"
dummy_gate = "VSS"

[a]
name = "MA"
gate = "GA"
drain = "DA"

[b]
name = "MB"
gate = "GB"
drain = "DB"

[[ring]]
kind = "nwell"
net = "VSS"

[[ring]]
kind = "substrate"
net = "VSS"
