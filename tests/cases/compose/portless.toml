cell = "portless"
ports = []

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "VSS", A = "VSS", B = "VSS", VSS = "VSS" }
