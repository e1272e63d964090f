cell = "primitive_composite"
primitive = "abba_pair"
ports = ["A", "B", "EN", "VSS"]

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "A", B = "B", VSS = "VSS" }
