cell = "tgate"
ports = ["B", "A", "EN", "ENB", "VDD", "VSS"]
ground = "VSS"

[[instance]]
name = "pass_p"
cell = "pswitch"
nets = { VSS = "VSS", VDD = "VDD", B = "B", A = "A", EN = "ENB" }

[[instance]]
name = "pass_n"
cell = "nswitch"
nets = { B = "B", A = "A", EN = "EN", VSS = "VSS" }
