* dcop test cells: a pair, a cascode, a bias diode and a dummy
.subckt fdota VDD VSS INP INN OUTP OUTN VCM IBIAS
XCORE VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMC fdota_core
.ends
.subckt fdota_core VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMG
XM1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM2 FP INN TAIL VSS sky130_fd_pr__nfet_01v8
+ L=0.5 W=10
XM5 OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10
XMP2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XR1 OUTP CMS VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
.ends
