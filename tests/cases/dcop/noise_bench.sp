* dcop noise test bench
* stub newton=ok gmin=ok source=ok
VDD vdd 0 {vdd}
VCM vcm 0 dc 0.9 ac 1
XDUT vdd 0 inp inn outp outn vcm ibias fdota

.control
op
noise v(outp,outn) VCM dec 20 1 1G
setplot noise2
echo "vn_out_uv = $&vn"
.endc
.end
