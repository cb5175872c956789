X21 net_c net_d VSS sky130_fd_pr__res_xhigh_po_0p69 l=113
