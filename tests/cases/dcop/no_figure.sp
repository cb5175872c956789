* dcop test bench without figures
VDD vdd 0 {vdd}
XDUT vdd 0 inp inn outp outn vcm ibias fdota

.control
op
print v(outp)
.endc
.end
