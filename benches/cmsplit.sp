* fdota_core common-mode loop with IBIAS and the input common mode held in turn (not a sign-off bench)

VDD vdd 0 {vdd}
VCM vcm 0 0.9

* AS IN THE LOOP BENCH
IBIAS1 vdd ibias1 5u
X1 vdd 0 inp1 inn1 outp1 outn1 vcm ibias1 cmc1 cmg1 fdota_core
CL1 outp1 outn1 2p
VFP1 outp1 inn1 0
VFN1 outn1 inp1 0
VCP1 cmc1 cmg1 dc 0 ac 0
ICP1 0 cmg1 dc 0 ac 0

* IBIAS HELD
IBIAS2 vdd ibias2 5u
CIB2 ibias2 0 1
X2 vdd 0 inp2 inn2 outp2 outn2 vcm ibias2 cmc2 cmg2 fdota_core
CL2 outp2 outn2 2p
VFP2 outp2 inn2 0
VFN2 outn2 inp2 0
VCP2 cmc2 cmg2 dc 0 ac 0
ICP2 0 cmg2 dc 0 ac 0

* INPUT COMMON MODE HELD
* The inputs take only the differential output, so the differential loop stays closed.
IBIAS3 vdd ibias3 5u
X3 vdd 0 inp3 inn3 outp3 outn3 vcm ibias3 cmc3 cmg3 fdota_core
CL3 outp3 outn3 2p
BFP3 inn3 0 V = 0.9 + (v(outp3) - v(outn3))/2
BFN3 inp3 0 V = 0.9 + (v(outn3) - v(outp3))/2
VCP3 cmc3 cmg3 dc 0 ac 0
ICP3 0 cmg3 dc 0 ac 0

* BOTH HELD
IBIAS4 vdd ibias4 5u
CIB4 ibias4 0 1
X4 vdd 0 inp4 inn4 outp4 outn4 vcm ibias4 cmc4 cmg4 fdota_core
CL4 outp4 outn4 2p
BFP4 inn4 0 V = 0.9 + (v(outp4) - v(outn4))/2
BFN4 inp4 0 V = 0.9 + (v(outn4) - v(outp4))/2
VCP4 cmc4 cmg4 dc 0 ac 0
ICP4 0 cmg4 dc 0 ac 0

.nodeset v(outp1)=0.9 v(outn1)=0.9 v(inp1)=0.9 v(inn1)=0.9 v(outp2)=0.9 v(outn2)=0.9
+ v(inp2)=0.9 v(inn2)=0.9 v(outp3)=0.9 v(outn3)=0.9 v(outp4)=0.9 v(outn4)=0.9

.control
set num_threads=1
op

* The four copies share only ideal sources, so each probe is excited in the same run.
alter VCP1 acmag=1
alter VCP2 acmag=1
alter VCP3 acmag=1
alter VCP4 acmag=1
ac dec 40 1e5 1e8
alter VCP1 acmag=0
alter VCP2 acmag=0
alter VCP3 acmag=0
alter VCP4 acmag=0
alter ICP1 acmag=1
alter ICP2 acmag=1
alter ICP3 acmag=1
alter ICP4 acmag=1
ac dec 40 1e5 1e8

* Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2) at each probe
setplot ac1
let tv1 = -ac1.v(cmc1)/ac1.v(cmg1)
let ti1 = -ac2.i(VCP1)/(ac2.i(VCP1) + 1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -ac1.v(cmc2)/ac1.v(cmg2)
let ti2 = -ac2.i(VCP2)/(ac2.i(VCP2) + 1)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv3 = -ac1.v(cmc3)/ac1.v(cmg3)
let ti3 = -ac2.i(VCP3)/(ac2.i(VCP3) + 1)
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let tv4 = -ac1.v(cmc4)/ac1.v(cmg4)
let ti4 = -ac2.i(VCP4)/(ac2.i(VCP4) + 1)
let t4 = (tv4*ti4 - 1)/(tv4 + ti4 + 2)
let t1_db = db(t1)
let t2_db = db(t2)
let t3_db = db(t3)
let t4_db = db(t4)
let t1_ph = 180/pi*cph(t1)
meas ac ugf1 when t1_db=0 fall=1
meas ac ugf2 when t2_db=0 fall=1
meas ac ugf3 when t3_db=0 fall=1
meas ac ugf4 when t4_db=0 fall=1
meas ac ph1 find t1_ph at=ugf1

* Node swings of the first copy against its output common mode, at its crossing
let vo = (ac1.v(outp1) + ac1.v(outn1))/2
let cms_ratio = mag(ac1.v(x1.cms)/vo)
let tail_ratio = mag(ac1.v(x1.tail)/vo)
let ibias_ratio = mag(ac1.v(ibias1)/vo)
let ibias_phase = 180/pi*cph(ac1.v(ibias1)/vo)
let vbp_ratio = mag(ac1.v(x1.vbp)/vo)
let vbp_phase = 180/pi*cph(ac1.v(x1.vbp)/vo)
meas ac cms_at find cms_ratio at=ugf1
meas ac tail_at find tail_ratio at=ugf1
meas ac ibias_at find ibias_ratio at=ugf1
meas ac ibias_ph find ibias_phase at=ugf1
meas ac vbp_at find vbp_ratio at=ugf1
meas ac vbp_ph find vbp_phase at=ugf1

let cm_ugf = ugf1/1e6
let cm_pm = 180 + ph1
let ibias_held = ugf2/1e6
let inputs_held = ugf3/1e6
let both_held = ugf4/1e6
echo "cm_ugf_mhz = $&cm_ugf"
echo "cm_pm_deg = $&cm_pm"
echo "cm_ugf_ibias_held_mhz = $&ibias_held"
echo "cm_ugf_inputs_held_mhz = $&inputs_held"
echo "cm_ugf_both_held_mhz = $&both_held"
echo "alpha = $&cms_at"
echo "tail_over_out = $&tail_at"
echo "ibias_over_out = $&ibias_at"
echo "ibias_phase_deg = $&ibias_ph"
echo "vbp_over_out = $&vbp_at"
echo "vbp_phase_deg = $&vbp_ph"
.endc
.end
