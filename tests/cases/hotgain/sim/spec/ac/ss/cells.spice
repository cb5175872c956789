* written by tests/cases/hotgain/stand_in.tcl
* stand-in segment, linear in l
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 b l=1
R1 r0 r1 {1k*l}
.ends
* stand-in of the kit's nfet_01v8 with a level-1 MOSFET inside, for fast tests
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b standin_nmos w=1u l=1u
.model standin_nmos nmos level=1 vto=0.3 kp=200u
.ends
* divider in place of the ac bench, and a stage with its drain on DRAIN
.subckt divider in out gate vss
X1 in out vss sky130_fd_pr__res_xhigh_po_0p35 l=113
R2 out vss 113k
RD in drain 10k
XM1 drain gate vss vss sky130_fd_pr__nfet_01v8
.ends
