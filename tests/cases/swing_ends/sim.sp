* swing stand-in with a gain of 5000 between -0.4 and +0.4 V of vd and 100 outside
* written by tests/cases/swing_ends/stand_in.tcl
.include cells.spice
XDUT outp outn vdd gate 0 stand_in
VDD vdd 0 {vdd}
VG gate 0 0.5
VOP outp_src 0 pwl(0u 0.9 1u 1.4 2.92u 1.1 5.48u 0.7 9u 0.15)
VON outn_src 0 pwl(0u 0.9 1u 0.4 2.92u 0.7 5.48u 1.1 9u 1.65)
VIP inp 0 pwl(0u 0.9 1u 0.90304 2.92u 0.90004 5.48u 0.89996 9u 0.89446)
VIN inn 0 pwl(0u 0.9 1u 0.89696 2.92u 0.89996 5.48u 0.90004 9u 0.90554)
RP outp_src outp 1
RN outn_src outn 1
.control
op
tran 20n 9u
let vd = v(outp) - v(outn)
meas tran vd_max max vd from=1.05u to=9u
meas tran vd_min min vd from=1.05u to=9u
let pp = vd_max - vd_min
echo "vout_pp_v = $&pp"
.endc
.end
