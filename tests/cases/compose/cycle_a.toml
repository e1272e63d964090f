cell = "cycle_a"
ports = ["A", "B"]
ground = "A"

[[instance]]
name = "inner"
cell = "cycle_b"
nets = { A = "A", B = "B" }
