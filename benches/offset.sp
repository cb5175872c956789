* fdota input offset in unity-gain feedback, one mismatch sample per run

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
let vos = (v(outp) - v(outn))*1e3
let vocm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
echo "vos_mv = $&vos"
echo "vocm_err_mv = $&vocm"
.endc
.end
