* dcop test bench that prints one figure twice
* stub newton=ok gmin=ok source=ok
VDD vdd 0 {vdd}
XDUT vdd 0 inp inn outp outn vcm ibias fdota

.control
op
echo "startup_cm_mv = $&first"
echo "startup_cm_mv = $&second"
.endc
.end
