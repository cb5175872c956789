* dcop test bench with a bad control section
VDD vdd 0 {vdd}
XDUT vdd 0 inp inn outp outn vcm ibias fdota

.control
ac lin 1 10k 10k
op
echo "vos_mv = $&vos"
.endc
.end
