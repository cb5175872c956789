* written by tests/cases/icmr/stand_in.tcl
* stand-in of the kit's nfet_01v8 with a level-1 MOSFET inside, for fast tests
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b standin_nmos w=1u l=1u
.model standin_nmos nmos level=1 vto=0.3 kp=200u
.ends
* stand-in of the kit's pfet_01v8 with a level-1 MOSFET inside
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b standin_pmos w=1u l=1u
.model standin_pmos pmos level=1 vto=-0.3 kp=100u
.ends
* stand-in of fdota whose devices leave saturation at known input common modes
.subckt fdota vdd vss inp inn outp outn vcm
EOP outp vss vcm vss 1
EON outn vss vcm vss 1
ECMS cms vss vcm vss 1
VFP fp vss 1.383
VFN fn vss 1.383
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8
XM0 tail nb vss vss sky130_fd_pr__nfet_01v8
VNB nb vss 0.5
VG5 gp inp 0.013
VG6 gn inn 0.013
XM5 outp gp fp vdd sky130_fd_pr__pfet_01v8
XM6 outn gn fn vdd sky130_fd_pr__pfet_01v8
E7 cp vcm inp vcm 0.47
E8 cn vcm inn vcm 0.47
XM7 outp cp xp vss sky130_fd_pr__nfet_01v8
XM8 outn cn xn vss sky130_fd_pr__nfet_01v8
XM9 xp nb9 vss vss sky130_fd_pr__nfet_01v8
XM10 xn nb9 vss vss sky130_fd_pr__nfet_01v8
VNB9 nb9 vss 0.4
.ends
