cell = "cycle_b"
ports = ["A", "B"]
ground = "A"

[[instance]]
name = "inner"
cell = "cycle_a"
nets = { A = "A", B = "B" }
