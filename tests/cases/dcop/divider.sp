* dcop divider, run by the real ngspice
VDD vdd 0 {vdd}
R1 vdd mid 1k
R2 mid 0 1k
.option noopiter

.control
op
let half = v(mid)*1e3
echo "half_mv = $&half"
.endc
.end
