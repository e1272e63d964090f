cell = "dangling_net"
ports = ["A", "EN", "VSS"]
ground = "VSS"

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "A", B = "MID", VSS = "VSS" }
