* fdota_core loop gains by Tian probe, differential then common mode

VDD vdd 0 {vdd}
VCM vcm 0 0.9
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias cmc cmg fdota_core
CLOAD outp outn {cload}

* DM PROBE IN BOTH FEEDBACK PATHS
VDP outp inn dc 0 ac 0
VDN outn inp dc 0 ac 0
IDP 0 inn dc 0 ac 0
IDN 0 inp dc 0 ac 0

* CM PROBE BETWEEN CMC AND CMG
VCP cmc cmg dc 0 ac 0
ICP 0 cmg dc 0 ac 0

* The extracted netlist can settle on a false DC solution with the outputs above VDD,
* at some corners and mismatch samples. The nodesets start Newton near the real one.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9


* KLU solves the extracted cell three to four times faster than the default solver, with
* the same figures (loop bench at tt: every figure to the last printed digit).
.option klu
.control
set num_threads=1
op

* DM voltage then current injection, antisymmetric halves
alter VDP acmag=0.5
alter VDN acmag=0.5
alter VDN acphase=180
ac dec 20 1 1G
alter VDP acmag=0
alter VDN acmag=0
alter IDP acmag=0.5
alter IDN acmag=0.5
alter IDN acphase=180
ac dec 20 1 1G
alter IDP acmag=0
alter IDN acmag=0

* CM voltage then current injection
alter VCP acmag=1
ac dec 20 1 1G
alter VCP acmag=0
alter ICP acmag=1
ac dec 20 1 1G

* Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2) from one probe site
setplot ac1
let tv_dm = -(ac1.v(outp) - ac1.v(outn))/(ac1.v(inn) - ac1.v(inp))
let id_dm = ac2.i(VDP) - ac2.i(VDN)
let ti_dm = -id_dm/(id_dm + 1)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tdm_db = db(t_dm)
let tdm_ph = 180/pi*cph(t_dm)
meas ac dm_t0_db find tdm_db at=1
meas ac dm_ugf_hz when tdm_db=0 fall=1
meas ac dm_ph find tdm_ph at=dm_ugf_hz
let dm_pm = 180 + dm_ph
let dm_ugf = dm_ugf_hz/1e6

let tv_cm = -ac3.v(cmc)/ac3.v(cmg)
let ic_cm = ac4.i(VCP)
let ti_cm = -ic_cm/(ic_cm + 1)
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let tcm_db = db(t_cm)
let tcm_ph = 180/pi*cph(t_cm)
meas ac cm_t0_db find tcm_db at=1
meas ac cm_ugf_hz when tcm_db=0 fall=1
meas ac cm_ph find tcm_ph at=cm_ugf_hz
let cm_pm = 180 + cm_ph
let cm_ugf = cm_ugf_hz/1e6

echo "dm_pm_deg = $&dm_pm"
echo "dm_ugf_mhz = $&dm_ugf"
echo "cm_pm_deg = $&cm_pm"
echo "cm_ugf_mhz = $&cm_ugf"
.endc
.end
