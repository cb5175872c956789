.subckt fdota_core VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMG
XM1_1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 l=0.5 w=
.ends
