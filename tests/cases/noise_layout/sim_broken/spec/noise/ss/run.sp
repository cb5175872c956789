* noise stand-in: two wiring resistors divide the source
.include cells.spice
VCM in 0 dc 0.9 ac 1
XDUT in out 0 fdota
RSRC in 0 1meg
.control
set num_threads=1
noise v(out) VCM dec 10 1 1meg
setplot noise2
let vn = onoise_total*1e6
echo "vn_out_uv = $&vn"
.endc
.end
