cell = "twice_named"
ports = ["A", "B", "EN", "VSS"]
ground = "VSS"

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "A", B = "MID", VSS = "VSS" }

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "MID", B = "B", VSS = "VSS" }
