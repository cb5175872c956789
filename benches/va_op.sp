* fdota model operating point in unity-gain feedback at VCM

VDD vdd 0 {vdd}
VCM vcm 0 0.9
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
VFBP inn outp 0
VFBN inp outn 0
CLOAD outp outn {cload}

.control
set num_threads=1
op
let idd = -i(VDD)*1e6
let vocm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let vcm_v = v(vcm)
echo "idd_ua = $&idd"
echo "vocm_err_mv = $&vocm"
echo "vcm_v = $&vcm_v"
.endc
.end
