cell = "dangling_net"
ports = ["A", "EN", "VSS"]

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "A", B = "MID", VSS = "VSS" }
