* fdota open-loop differential gain

VDD vdd 0 {vdd}
VCM vcm 0 0.9
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
CLOAD outp outn {cload}

* DC BIAS
* The 1 GH inductors close unity-gain feedback at DC only. The 1 F capacitors drive the
* inputs, because an inductor alone resonates with the gate capacitance near 11 Hz.
LFBP outp inn 1G
LFBN outn inp 1G
CINP inp acp 1
CINN inn acn 1
VACP acp 0 dc 0 ac 0.5
VACN acn 0 dc 0 ac 0.5 180

* The extracted netlist can settle on a false DC solution with the outputs above VDD,
* at some corners and mismatch samples. The nodesets start Newton near the real one.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9


* KLU solves the extracted cell three to four times faster than the default solver, with
* the same figures (loop bench at tt: every figure to the last printed digit).
.option klu
.control
set num_threads=1
op
ac dec 50 0.1 1G
let vd = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let gain = vd/vi
let gdb = db(gain)
let gph = 180/pi*cph(gain)
meas ac gain_db find gdb at=1
meas ac gain_1k_db find gdb at=1k
meas ac ugf_hz when gdb=0 fall=1
meas ac ph_ugf find gph at=ugf_hz
let ugf_mhz = ugf_hz/1e6
* frequency, gain in dB and phase in degrees for the datasheet's Bode plot
wrdata bode.txt gdb gph
let pm = 180 + ph_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "ac_pm_deg = $&pm"
.endc
.end
