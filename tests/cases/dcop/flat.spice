* dcop test cell as Magic extracts it
.subckt fdota VDD VSS INP INN OUTP OUTN VCM IBIAS
X0 xcore_fn__a_1_2t0 INP__label2xt0 xcore_tail__a_3_4t1 VSS__label1xt0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
X1 xcore_tail xcore_vbpc VSS__label1xt1 VSS__label1xt2 sky130_fd_pr__nfet_01v8 w=10 l=2
X2 VDD__label0xt1 VDD__label0xt2 VDD__label0xt3 VDD__label0xt4 sky130_fd_pr__pfet_01v8 w=10 l=0.5
R0 xcore_cms xcore_cms__a_5_6t0 12.5
.ends
