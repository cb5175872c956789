* dcop test bench without a transistor
VDD vdd 0 {vdd}
R1 vdd 0 1k

.control
op
echo "vos_mv = $&vos"
.endc
.end
