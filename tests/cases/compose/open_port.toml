cell = "open_port"
ports = ["A", "B", "EN", "VSS"]
ground = "VSS"

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "A", VSS = "VSS" }

[[instance]]
name = "tie"
cell = "nswitch"
nets = { EN = "EN", A = "B", B = "VSS", VSS = "VSS" }
