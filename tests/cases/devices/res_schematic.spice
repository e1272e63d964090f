* two unit resistors and a divider leg of three segments in series, written here for the device matcher's tests
.subckt res RP0 BP0 RP1 BP1 VDD VCMI VSS
XRSP0_0 RP0 BP0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=10.12
XRSP1_0 RP1 BP1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=10.12
XRDH_0 VDD RDH_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=10.12
XRDH_1 RDH_1 RDH_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=10.12
XRDH_2 RDH_2 VCMI VSS sky130_fd_pr__res_xhigh_po_1p41 l=10.12
.ends res
