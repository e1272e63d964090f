cell = "no_description"
ports = ["D", "CK", "Q"]
ground = "D"

[[instance]]
name = "store"
cell = "latch"
nets = { D = "D", CK = "CK", Q = "Q" }
