cell = "self_instance"
ports = ["A", "B"]

[[instance]]
name = "inner"
cell = "self_instance"
nets = { A = "A", B = "B" }
