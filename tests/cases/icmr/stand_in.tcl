# Writes the stand-in op run of the icmr tests through benches/dcop.tcl:
# tclsh stand_in.tcl (in this folder)
source [file join [file dirname [file normalize [info script]]] .. rerun signoff_folder.tcl]
set here [file dirname [file normalize [info script]]]

# The outputs are held at VCM and the folding nodes at 1.383 V, with level-1 devices and no
# body effect. The tail carries 4 uA and leaves saturation at VGS1 + VDSAT0 = 0.4414 + 0.2 =
# 0.6414 V of input common mode. The PMOS cascodes have their gates 13 mV above the inputs and
# leave at 0.6 - 0.013 = 0.587 V. The pair leaves at 1.383 + 0.3 = 1.683 V. The NMOS cascodes
# have their gates at VCM + 0.47 (input - VCM) and leave at 0.9 + 0.3 / 0.47 = 1.5383 V.
set deck {* icmr stand-in of the op bench
.include cells.spice
VDD vdd 0 {vdd}
VCM vcm 0 0.9
XDUT vdd 0 inp inn outp outn vcm fdota
VFBP inn outp 0
VFBN inp outn 0
.nodeset v(inp)=0.9 v(inn)=0.9 v(xdut.tail)=0.46
.control
op
let vocm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
echo "vocm_err_mv = $&vocm"
.endc
.end
}

set cells "$standin_nfet* stand-in of the kit's pfet_01v8 with a level-1 MOSFET inside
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
"
set header "* tt\n.temp 27\n.param vdd=1.8\n"

signoff_folder [file join $here sim] op tt tests/cases/icmr/sim.sp $deck $cells $header tests/cases/icmr/judge 1.8
