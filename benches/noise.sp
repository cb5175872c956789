* fdota integrated differential output noise in unity-gain feedback
* VCM carries the AC stimulus that .noise asks for; only the output noise is used.

VDD vdd 0 {vdd}
VCM vcm 0 dc 0.9 ac 1
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
VFBP inn outp 0
VFBN inp outn 0
CLOAD outp outn {cload}

* The extracted netlist can settle on a false DC solution with the outputs above VDD,
* at some corners and mismatch samples. The nodesets start Newton near the real one.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9

.control
set num_threads=1
noise v(outp,outn) VCM dec 20 1 1G
setplot noise2
let vn = onoise_total*1e6
echo "vn_out_uv = $&vn"
.endc
.end
