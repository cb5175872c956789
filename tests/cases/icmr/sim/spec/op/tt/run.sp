* icmr stand-in of the op bench
* tt
.temp 27
.param vdd=1.8

.include "cells.spice"
* written by tests/cases/icmr/stand_in.tcl
VDD vdd 0 {vdd}
VCM vcm 0 0.9
XDUT vdd 0 inp inn outp outn vcm fdota
VFBP inn outp 0
VFBN inp outn 0
.nodeset v(inp)=0.9 v(inn)=0.9 v(xdut.tail)=0.46
.control
op
set filetype=ascii
write dcop_op.raw
echo "dcop_dev op 0 $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vbs]"
echo "dcop_dev op 1 $&@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vbs]"
echo "dcop_dev op 2 $&@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vbs]"
echo "dcop_dev op 3 $&@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat] $&@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vbs]"
echo "dcop_dev op 4 $&@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat] $&@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vbs]"
echo "dcop_dev op 5 $&@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vbs]"
echo "dcop_dev op 6 $&@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vbs]"
echo "dcop_dev op 7 $&@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vbs]"
echo "dcop_dev op 8 $&@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vbs]"
let vocm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
echo "vocm_err_mv = $&vocm"
.endc

.end
