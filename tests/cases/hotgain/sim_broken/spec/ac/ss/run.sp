* divider in place of the ac bench, with a plain resistor in place of the kit's segment
* ss
.param sw_sky130_fd_pr__res_xhigh_po_rs = 2300
.temp 125
.param vdd=1.62

.include "cells.spice"
* written by tests/cases/hotgain/stand_in.tcl
V1 in 0 1
VG gate 0 0.5
XDUT in out gate 0 divider
.control
op
set filetype=ascii
write dcop_op.raw
echo "dcop_dev op 0 $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vbs]"
let gdb = db(v(out))
echo "gain = $&gdb"
.endc

.end
