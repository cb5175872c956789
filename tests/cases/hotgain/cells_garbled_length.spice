X14 net_a net_b VSS sky130_fd_pr__res_xhigh_po_0p35 l=113u
