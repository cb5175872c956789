v {xschem version=3.4.7 file_version=1.2
* Written by bidgm sch from build/ota.par
}
G {}
K {}
V {}
S {}
E {}
T {* fdota_core loop gains by Tian probe, differential then common mode} -200 -200 0 0 0.6 0.6 {}
C {vsource.sym} 0 0 0 0 {name=VDD value=\{vdd\}}
N 0 -30 0 -50 {lab=vdd}
C {lab_pin.sym} 0 -50 0 1 {name=l1 lab=vdd}
N 0 30 0 50 {lab=0}
C {lab_pin.sym} 0 50 0 1 {name=l2 lab=0}
C {vsource.sym} 260 0 0 0 {name=VCM value=0.9}
N 260 -30 260 -50 {lab=vcm}
C {lab_pin.sym} 260 -50 0 1 {name=l3 lab=vcm}
N 260 30 260 50 {lab=0}
C {lab_pin.sym} 260 50 0 1 {name=l4 lab=0}
C {isource.sym} 520 0 0 0 {name=IBIAS value=5e-06}
N 520 -30 520 -50 {lab=vdd}
C {lab_pin.sym} 520 -50 0 1 {name=l5 lab=vdd}
N 520 30 520 50 {lab=ibias}
C {lab_pin.sym} 520 50 0 1 {name=l6 lab=ibias}
C {fdota_core.sym} 910 0 0 0 {name=XDUT}
N 910 -140 910 -160 {lab=vdd}
C {lab_pin.sym} 910 -160 0 1 {name=l7 lab=vdd}
N 910 140 910 160 {lab=0}
C {lab_pin.sym} 910 160 0 1 {name=l8 lab=0}
N 770 -80 750 -80 {lab=inp}
C {lab_pin.sym} 750 -80 0 0 {name=l9 lab=inp}
N 770 -40 750 -40 {lab=inn}
C {lab_pin.sym} 750 -40 0 0 {name=l10 lab=inn}
N 1050 -40 1090 -40 {lab=outp}
C {lab_pin.sym} 1090 -40 0 1 {name=l11 lab=outp}
N 1050 0 1090 0 {lab=outn}
C {lab_pin.sym} 1090 0 0 1 {name=l12 lab=outn}
N 770 0 750 0 {lab=vcm}
C {lab_pin.sym} 750 0 0 0 {name=l13 lab=vcm}
N 770 40 750 40 {lab=ibias}
C {lab_pin.sym} 750 40 0 0 {name=l14 lab=ibias}
N 1050 40 1090 40 {lab=cmc}
C {lab_pin.sym} 1090 40 0 1 {name=l15 lab=cmc}
N 770 80 750 80 {lab=cmg}
C {lab_pin.sym} 750 80 0 0 {name=l16 lab=cmg}
C {capa.sym} 1300 0 0 0 {name=CLOAD value=\{cload\}}
N 1300 -30 1300 -50 {lab=outp}
C {lab_pin.sym} 1300 -50 0 1 {name=l17 lab=outp}
N 1300 30 1300 50 {lab=outn}
C {lab_pin.sym} 1300 50 0 1 {name=l18 lab=outn}
C {vsource.sym} 0 240 0 0 {name=VDP value="dc 0 ac 0"}
N 0 210 0 190 {lab=outp}
C {lab_pin.sym} 0 190 0 1 {name=l19 lab=outp}
N 0 270 0 290 {lab=inn}
C {lab_pin.sym} 0 290 0 1 {name=l20 lab=inn}
C {vsource.sym} 260 240 0 0 {name=VDN value="dc 0 ac 0"}
N 260 210 260 190 {lab=outn}
C {lab_pin.sym} 260 190 0 1 {name=l21 lab=outn}
N 260 270 260 290 {lab=inp}
C {lab_pin.sym} 260 290 0 1 {name=l22 lab=inp}
C {isource.sym} 520 240 0 0 {name=IDP value="dc 0 ac 0"}
N 520 210 520 190 {lab=0}
C {lab_pin.sym} 520 190 0 1 {name=l23 lab=0}
N 520 270 520 290 {lab=inn}
C {lab_pin.sym} 520 290 0 1 {name=l24 lab=inn}
C {isource.sym} 780 240 0 0 {name=IDN value="dc 0 ac 0"}
N 780 210 780 190 {lab=0}
C {lab_pin.sym} 780 190 0 1 {name=l25 lab=0}
N 780 270 780 290 {lab=inp}
C {lab_pin.sym} 780 290 0 1 {name=l26 lab=inp}
C {vsource.sym} 1040 240 0 0 {name=VCP value="dc 0 ac 0"}
N 1040 210 1040 190 {lab=cmc}
C {lab_pin.sym} 1040 190 0 1 {name=l27 lab=cmc}
N 1040 270 1040 290 {lab=cmg}
C {lab_pin.sym} 1040 290 0 1 {name=l28 lab=cmg}
C {isource.sym} 1300 240 0 0 {name=ICP value="dc 0 ac 0"}
N 1300 210 1300 190 {lab=0}
C {lab_pin.sym} 1300 190 0 1 {name=l29 lab=0}
N 1300 270 1300 290 {lab=cmg}
C {lab_pin.sym} 1300 290 0 1 {name=l30 lab=cmg}
T {* DM PROBE IN BOTH FEEDBACK PATHS

* CM PROBE BETWEEN CMC AND CMG} 0 620 0 0 0.3 0.3 {}
C {code_shown.sym} 0 740 0 0 {name=title only_toplevel=false value="* fdota_core loop gains by Tian probe, differential then common mode"}
C {code_shown.sym} 0 800 0 0 {name=cards only_toplevel=false value="* The extracted netlist can settle on a false DC solution with the outputs above VDD,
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

echo \\"dm_pm_deg = $&dm_pm\\"
echo \\"dm_ugf_mhz = $&dm_ugf\\"
echo \\"cm_pm_deg = $&cm_pm\\"
echo \\"cm_ugf_mhz = $&cm_ugf\\"
.endc"}
L 4 -300 -260 1660 -260 {}
L 4 1660 -260 1660 2180 {}
L 4 1660 2180 -300 2180 {}
L 4 -300 2180 -300 -260 {}
