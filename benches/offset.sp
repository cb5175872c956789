* fdota input offset in unity-gain feedback, one mismatch sample per run

VDD vdd 0 {vdd}
VCM vcm 0 0.9
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
VFBP inn outp 0
VFBN inp outn 0
CLOAD outp outn {cload}

* The extracted netlist can settle on a false DC solution with the outputs above VDD,
* at some corners and mismatch samples. The nodesets start Newton near the real one.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9

* With wire resistance the first Newton pass can drive the xhigh_po body expression out of
* range, which ngspice reports as an error though it recovers; start from gmin stepping.
.option noopiter

.control
set num_threads=1
op
let vos = (v(outp) - v(outn))*1e3
let vocm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
echo "vos_mv = $&vos"
echo "vocm_err_mv = $&vocm"
.endc
.end
