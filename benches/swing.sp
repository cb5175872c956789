* fdota CTIA swing with 200 fF MiM feedback, outputs preset to opposite ends, balanced input current

VDD vdd 0 {vdd}
VCM vcm 0 0.9
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
CLOAD outp outn {cload}

* FEEDBACK CAPACITORS AND RESET
* In reset each input is joined to its output and the capacitor's output plate is held at
* the preset level, so integration starts with the outputs at opposite ends of the range.
XCFP inn platep sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XCFN inp platen sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
VPREP prep 0 {vdd - 0.2}
VPREN pren 0 0.2
VRST rst 0 pwl(0 1 1u 1 1.01u 0)
VINT int 0 pwl(0 0 1.02u 0 1.03u 1)
SRIP inn outp rst 0 switch
SRIN inp outn rst 0 switch
SRPP platep prep rst 0 switch
SRPN platen pren rst 0 switch
SIP platep outp int 0 switch
SIN platen outn int 0 switch
.model switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* BALANCED INPUT CURRENT
IINP 0 inn pwl(0 0 1.1u 0 1.2u 100n)
IINN inp 0 pwl(0 0 1.1u 0 1.2u 100n)

* The extracted netlist can settle on a false DC solution with the outputs above VDD,
* at some corners and mismatch samples. The nodesets start Newton near the real one.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9


* KLU solves the extracted cell three to four times faster than the default solver, with
* the same figures (loop bench at tt: every figure to the last printed digit).
.option klu
.control
set num_threads=1
op
tran 20n 9u
let vd = v(outp) - v(outn)
meas tran vd_max max vd from=1.05u to=9u
meas tran vd_min min vd from=1.05u to=9u
let pp = vd_max - vd_min
echo "vout_pp_v = $&pp"
.endc
.end
