* a transistor without its bulk
.subckt fdota INP OUTP VSS
X0 OUTP INP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
.ends
