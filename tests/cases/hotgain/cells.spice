* The cells of bench ac
.subckt fdota VDD VSS INP INN OUTP OUTN VCM IBIAS
X14 net_a net_b VSS sky130_fd_pr__res_xhigh_po_0p35 l=113
X17 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=113
X20 net_b CMS VSS sky130_fd_pr__res_xhigh_po_0p35 L=56.5 mult=1
X21 net_c net_d VSS sky130_fd_pr__res_xhigh_po_0p69 l=113
X22 net_c net_d VSS sky130_fd_pr__nfet_01v8 ad=0 l=1
.ends
