# two transmission gates, and two nfets in series that clear the output

cell = "mux"
ports = ["OUT", "IN0", "IN1", "SEL", "SELB", "CLR", "VDD", "VSS"]
ground = "VSS"

[[instance]]
name = "gate1"
cell = "tgate"
nets = { A = "IN1", B = "OUT", EN = "SEL", ENB = "SELB", VDD = "VDD", VSS = "VSS" }

[[instance]]
name = "gate0"
cell = "tgate"
nets = { A = "IN0", B = "OUT", EN = "SELB", ENB = "SEL", VDD = "VDD", VSS = "VSS" }

[[instance]]
name = "clamp_top"
cell = "nswitch"
nets = { EN = "CLR", A = "OUT", B = "MID", VSS = "VSS" }

[[instance]]
name = "clamp_bottom"
cell = "nswitch"
nets = { EN = "CLR", A = "MID", B = "VSS", VSS = "VSS" }
