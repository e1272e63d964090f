# a pass switch whose substrate ring goes to the switched node

cell = "ground_on_signal"
ports = ["A", "B", "EN", "VSS"]
ground = "VSS"

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "A", B = "B", VSS = "A" }

[[instance]]
name = "tie"
cell = "nswitch"
nets = { EN = "VSS", A = "VSS", B = "B", VSS = "VSS" }
