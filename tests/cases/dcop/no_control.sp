* dcop test bench without a control section
VDD vdd 0 {vdd}
XDUT vdd 0 inp inn outp outn vcm ibias fdota
.op
.end
