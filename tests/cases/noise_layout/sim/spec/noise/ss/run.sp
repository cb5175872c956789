* noise stand-in: two wiring resistors divide the source
* tt
.temp 27
.param vdd=1.8

.include "cells.spice"
* written by tests/cases/noise_layout/stand_in.tcl
VCM in 0 dc 0.9 ac 1
VG gate 0 0.5
XDUT in out 0 gate fdota
.control
set num_threads=1
op
set filetype=ascii
write dcop_op.raw
echo "dcop_dev op 0 $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vbs]"
noise v(out) VCM dec 10 1 1meg
echo "dcop_dev a1 0 $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vbs]"
setplot noise2
let vn = onoise_total*1e6
echo "vn_out_uv = $&vn"
noise v(out) VCM dec 1 1k 100k
echo "dcop_dev a2 0 $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vbs]"
setplot previous
let vin_1k = inoise_spectrum[0]*1e9
echo "vn_in_1k_nv = $&vin_1k"
.endc

.end
