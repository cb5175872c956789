* dcop test cell: one kit nfet with its drain on OUT
.subckt stage VDD VSS IN OUT
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10
.ends
