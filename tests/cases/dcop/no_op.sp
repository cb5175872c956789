* dcop test bench with a bad control section
VDD vdd 0 {vdd}
XDUT vdd 0 inp inn outp outn vcm ibias fdota

.control
echo "x = 1"
echo "vos_mv = $&vos"
.endc
.end
