* dcop test bench
* stub newton=ok gmin=ok source=ok
VDD vdd 0 {vdd}
XDUT vdd 0 inp inn outp outn vcm ibias fdota
.nodeset v(xdut.xcore.cms)=0.9
.option noopiter

.control
op
echo "vos_mv = $&vos"
echo "vocm_err_mv = $&vocm"
.endc

.subckt fdota VDD VSS INP INN OUTP OUTN VCM IBIAS
XCORE VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMC fdota_core
.ends
.end
