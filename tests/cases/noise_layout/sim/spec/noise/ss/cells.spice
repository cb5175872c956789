* written by tests/cases/noise_layout/stand_in.tcl
* stand-in of the kit's nfet_01v8 with a BSIM4 MOSFET of default parameters inside
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b standin_bsim4 w=1u l=10u
.model standin_bsim4 nmos level=54
.ends
* stand-in of an extracted cell with three wiring resistors, and a stage with its drain on DRAIN
.subckt fdota IN OUT VSS GATE
Rw0 OUT IN 3k
Rw1 VSS__label1xt3 OUT 1k
Rw2 VSS__label1xt3 VSS 1
RD IN DRAIN 10k
XM1 DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8
.ends
