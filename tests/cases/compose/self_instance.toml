cell = "self_instance"
ports = ["A", "B"]
ground = "A"

[[instance]]
name = "inner"
cell = "self_instance"
nets = { A = "A", B = "B" }
