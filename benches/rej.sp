* fdota CMRR and PSRR at 10 kHz, open loop, one mismatch sample per run

VDD vdd 0 dc {vdd} ac 0
VCM vcm 0 0.9
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
CLOAD outp outn {cload}
LFBP outp inn 1G
LFBN outn inp 1G
CINP inp acp 1
CINN inn acn 1
VACP acp 0 dc 0 ac 0.5
VACN acn 0 dc 0 ac 0.5 180

* The extracted netlist can settle on a false DC solution with the outputs above VDD,
* at some corners and mismatch samples. The nodesets start Newton near the real one.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9

* With wire resistance the first Newton pass can drive the xhigh_po body expression out of
* range, which ngspice reports as an error though it recovers, so gmin stepping comes first.
* Alone it found a false solution with the outputs beyond the rails in one sample (tt, seed
* 33); 1 pA/V from every node to ground steers it to the real one.
.option noopiter rshunt=1e12

.control
set num_threads=1
ac lin 1 10k 10k
let adm = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
alter VACN acphase=0
ac lin 1 10k 10k
let acm = mag((v(outp) - v(outn))/((v(inp) + v(inn))/2))
alter VACP acmag=0
alter VACN acmag=0
alter VDD acmag=1
ac lin 1 10k 10k
let avdd = mag(v(outp) - v(outn))
let cmrr = db(ac1.adm/ac2.acm)
let psrr = db(ac1.adm/ac3.avdd)
echo "cmrr_db = $&cmrr"
echo "psrr_db = $&psrr"
.endc
.end
