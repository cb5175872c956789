* swing stand-in with a gain of 5000 between -0.4 and +0.4 V of vd and 100 outside
* ss
.temp 125
.param vdd=1.62

.include "cells.spice"
* written by tests/cases/swing_ends/stand_in.tcl
XDUT outp outn vdd gate 0 stand_in
VDD vdd 0 {vdd}
VG gate 0 0.5
VOP outp_src 0 pwl(0u 0.9 1u 1.4 2.92u 1.1 5.48u 0.7 9u 0.15)
VON outn_src 0 pwl(0u 0.9 1u 0.4 2.92u 0.7 5.48u 1.1 9u 1.65)
VIP inp 0 pwl(0u 0.9 1u 0.90304 2.92u 0.90004 5.48u 0.89996 9u 0.89446)
VIN inn 0 pwl(0u 0.9 1u 0.89696 2.92u 0.89996 5.48u 0.90004 9u 0.90554)
RP outp_src outp 1
RN outn_src outn 1
.control
op
set filetype=ascii
write dcop_op.raw
echo "dcop_dev op 0 $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vbs]"
tran 20n 9u
let dcop_end = time[length(time) - 1]
echo "dcop_end a1 $&dcop_end"
let dcop_node = v(xdut.drain)[0]
echo "dcop_node a1 0 $&dcop_node"
let dcop_node = v(gate)[0]
echo "dcop_node a1 1 $&dcop_node"
let vd = v(outp) - v(outn)
meas tran vd_max max vd from=1.05u to=9u
.endc

.end
