cell = "idle_port"
ports = ["A", "B", "EN", "VSS", "SPARE"]
ground = "VSS"

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "A", B = "B", VSS = "VSS" }
