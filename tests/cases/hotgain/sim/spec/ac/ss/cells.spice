* stand-in segment, linear in l
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 b l=1
R1 r0 r1 {1k*l}
.ends
X1 in out 0 sky130_fd_pr__res_xhigh_po_0p35 l=113
R2 out 0 113k
