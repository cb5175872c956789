* stand-in of an extracted cell
.subckt fdota INP OUTP VDD VSS
X0 OUTP__a INP__label2xt1 VSS__t1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5
X1 OUTP xcore_vbp__a_1 VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=1
X2 OUTP VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=113
X3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rw0 OUTP__a OUTP 12.5
.ends
