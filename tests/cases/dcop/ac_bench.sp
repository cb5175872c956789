* dcop ac test bench
* stub newton=ok gmin=ok source=ok
VDD vdd 0 dc {vdd} ac 0
XDUT vdd 0 inp inn outp outn vcm ibias fdota
.nodeset v(outp)=0.9

.control
op
ac lin 1 10k 10k
set dm = $curplot
alter VDD acmag=1
ac lin 1 10k 10k
meas ac gain_db find vdb(outp) at=10k
echo "psrr_db = $&psrr"
.endc
.end
