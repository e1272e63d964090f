cell = "extra_port"
ports = ["A", "B", "EN", "VSS"]
ground = "VSS"

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "A", B = "B", VSS = "VSS", VDD = "A" }
