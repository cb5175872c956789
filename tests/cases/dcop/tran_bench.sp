* dcop tran test bench
* stub newton=ok gmin=ok source=ok
VDD vdd 0 {vdd}
XDUT vdd 0 inp inn outp outn vcm ibias fdota

.control
op
tran 20n 9u
meas tran vd_max max v(outp) from=1u to=9u
echo "vout_pp_v = $&pp"
.endc
.end
