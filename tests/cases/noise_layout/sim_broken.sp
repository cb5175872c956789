* noise stand-in: two wiring resistors divide the source
* written by tests/cases/noise_layout/stand_in.tcl
.include cells.spice
VCM in 0 dc 0.9 ac 1
VG gate 0 0.5
XDUT in out 0 gate fdota
RSRC in 0 1meg
.control
set num_threads=1
op
noise v(out) VCM dec 10 1 1meg
setplot noise2
let vn = onoise_total*1e6
echo "vn_out_uv = $&vn"
noise v(out) VCM dec 1 1k 100k
setplot previous
let vin_1k = inoise_spectrum[0]*1e9
echo "vn_in_1k_nv = $&vin_1k"
.endc
.end
