XM1_1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM99 A B C VSS sky130_fd_pr__nfet_01v8 L=1 W=10
