# a ground net that is not a port of the composite

cell = "ground_off_ports"
ports = ["A", "B", "EN", "VSS"]
ground = "GND"

[[instance]]
name = "pass"
cell = "nswitch"
nets = { EN = "EN", A = "A", B = "B", VSS = "VSS" }
