cell = "misnamed"
ports = ["A", "B", "EN", "VSS"]
ground = "VSS"

[[instance]]
name = "pass"
cell = "renamed_switch"
nets = { EN = "EN", A = "A", B = "B", VSS = "VSS" }
