* dcop common-source stage in triode, run by the real ngspice
VDD vdd 0 dc {vdd} ac 0
VIN in 0 dc 0.6 ac 1
RL vdd out 2meg
XDUT vdd 0 in out stage

.control
op
let vout = v(out)*1e3
echo "vout_mv = $&vout"
ac lin 1 10k 10k
let gain = mag(v(out))
echo "gain = $&gain"
.endc
.end
