* written by tests/cases/swing_ends/stand_in.tcl
* stand-in of the kit's nfet_01v8 with a level-1 MOSFET inside, for fast tests
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b standin_nmos w=1u l=1u
.model standin_nmos nmos level=1 vto=0.3 kp=200u
.ends
* stand-in load of the outputs, and a stage with its drain on DRAIN
.subckt stand_in outp outn vdd gate vss
RL outp outn 1meg
RD vdd drain 10k
XM1 drain gate vss vss sky130_fd_pr__nfet_01v8
.ends
