X14 net_a net_b VSS sky130_fd_pr__res_xhigh_po_0p35 l=113
X15 net_b net_c VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35
