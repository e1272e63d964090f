* a small MiM array, written here for the device matcher's tests
.subckt pair BP0 BP1 TP VSS
XP0 TP BP0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XP1 TP BP1 sky130_fd_pr__cap_mim_m3_1 w=11
+ l=11
.ends pair
