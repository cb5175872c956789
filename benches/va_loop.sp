* fdota model loop gains, differential by Tian probe, common mode from VCM

VDD vdd 0 {vdd}
VCM vcm 0 dc 0.9 ac 0
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
CLOAD outp outn {cload}

* DM PROBE IN BOTH FEEDBACK PATHS
VDP outp inn dc 0 ac 0
VDN outn inp dc 0 ac 0
IDP 0 inn dc 0 ac 0
IDN 0 inp dc 0 ac 0

.control
set num_threads=1

* DM voltage then current injection, antisymmetric halves, as in loop.sp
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

* The model has no CMC and CMG pins to probe. VCM enters it only at the CM loop's input,
* so the output CM response to VCM is H = T/(1 + T) and T = H/(1 - H).
alter VCM acmag=1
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
echo "dm_pm_deg = $&dm_pm"
echo "dm_ugf_mhz = $&dm_ugf"

setplot ac3
let h_cm = (v(outp) + v(outn))/2/v(vcm)
let t_cm = h_cm/(1 - h_cm)
let tcm_db = db(t_cm)
let tcm_ph = 180/pi*cph(t_cm)
meas ac cm_t0_db find tcm_db at=1
meas ac cm_ugf_hz when tcm_db=0 fall=1
meas ac cm_ph find tcm_ph at=cm_ugf_hz
let cm_pm = 180 + cm_ph
let cm_ugf = cm_ugf_hz/1e6

echo "cm_pm_deg = $&cm_pm"
echo "cm_ugf_mhz = $&cm_ugf"
.endc
.end
