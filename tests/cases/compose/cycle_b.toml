cell = "cycle_b"
ports = ["A", "B"]

[[instance]]
name = "inner"
cell = "cycle_a"
nets = { A = "A", B = "B" }
