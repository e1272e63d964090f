cell = "portless"
ports = []
ground = "VSS"

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "VSS", A = "VSS", B = "VSS", VSS = "VSS" }
