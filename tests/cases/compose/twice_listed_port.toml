cell = "twice_listed_port"
ports = ["A", "B", "EN", "A", "VSS"]
ground = "VSS"

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "A", B = "B", VSS = "VSS" }
