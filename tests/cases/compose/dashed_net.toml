cell = "dashed_net"
ports = ["A", "EN", "VSS"]
ground = "VSS"

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "A", B = "A-B", VSS = "VSS" }

[[instance]]
name = "tie"
cell = "nswitch"
nets = { EN = "EN", A = "A-B", B = "VSS", VSS = "VSS" }
