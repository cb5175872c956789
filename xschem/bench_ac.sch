v {xschem version=3.4.7 file_version=1.2
* Written by bidgm sch from build/ota.par
}
G {}
K {}
V {}
S {}
E {}
T {* fdota open-loop differential gain} -200 -200 0 0 0.6 0.6 {}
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
C {fdota.sym} 910 0 0 0 {name=XDUT}
N 910 -140 910 -160 {lab=vdd}
C {lab_pin.sym} 910 -160 0 1 {name=l7 lab=vdd}
N 910 140 910 160 {lab=0}
C {lab_pin.sym} 910 160 0 1 {name=l8 lab=0}
N 770 -60 750 -60 {lab=inp}
C {lab_pin.sym} 750 -60 0 0 {name=l9 lab=inp}
N 770 -20 750 -20 {lab=inn}
C {lab_pin.sym} 750 -20 0 0 {name=l10 lab=inn}
N 1050 -20 1090 -20 {lab=outp}
C {lab_pin.sym} 1090 -20 0 1 {name=l11 lab=outp}
N 1050 20 1090 20 {lab=outn}
C {lab_pin.sym} 1090 20 0 1 {name=l12 lab=outn}
N 770 20 750 20 {lab=vcm}
C {lab_pin.sym} 750 20 0 0 {name=l13 lab=vcm}
N 770 60 750 60 {lab=ibias}
C {lab_pin.sym} 750 60 0 0 {name=l14 lab=ibias}
C {capa.sym} 1300 0 0 0 {name=CLOAD value=\{cload\}}
N 1300 -30 1300 -50 {lab=outp}
C {lab_pin.sym} 1300 -50 0 1 {name=l15 lab=outp}
N 1300 30 1300 50 {lab=outn}
C {lab_pin.sym} 1300 50 0 1 {name=l16 lab=outn}
C {ind.sym} 0 240 0 0 {name=LFBP value=1G}
N 0 210 0 190 {lab=outp}
C {lab_pin.sym} 0 190 0 1 {name=l17 lab=outp}
N 0 270 0 290 {lab=inn}
C {lab_pin.sym} 0 290 0 1 {name=l18 lab=inn}
C {ind.sym} 260 240 0 0 {name=LFBN value=1G}
N 260 210 260 190 {lab=outn}
C {lab_pin.sym} 260 190 0 1 {name=l19 lab=outn}
N 260 270 260 290 {lab=inp}
C {lab_pin.sym} 260 290 0 1 {name=l20 lab=inp}
C {capa.sym} 520 240 0 0 {name=CINP value=1}
N 520 210 520 190 {lab=inp}
C {lab_pin.sym} 520 190 0 1 {name=l21 lab=inp}
N 520 270 520 290 {lab=acp}
C {lab_pin.sym} 520 290 0 1 {name=l22 lab=acp}
C {capa.sym} 780 240 0 0 {name=CINN value=1}
N 780 210 780 190 {lab=inn}
C {lab_pin.sym} 780 190 0 1 {name=l23 lab=inn}
N 780 270 780 290 {lab=acn}
C {lab_pin.sym} 780 290 0 1 {name=l24 lab=acn}
C {vsource.sym} 1040 240 0 0 {name=VACP value="dc 0 ac 0.5"}
N 1040 210 1040 190 {lab=acp}
C {lab_pin.sym} 1040 190 0 1 {name=l25 lab=acp}
N 1040 270 1040 290 {lab=0}
C {lab_pin.sym} 1040 290 0 1 {name=l26 lab=0}
C {vsource.sym} 1300 240 0 0 {name=VACN value="dc 0 ac 0.5 180"}
N 1300 210 1300 190 {lab=acn}
C {lab_pin.sym} 1300 190 0 1 {name=l27 lab=acn}
N 1300 270 1300 290 {lab=0}
C {lab_pin.sym} 1300 290 0 1 {name=l28 lab=0}
T {* DC BIAS
* The 1 GH inductors close unity-gain feedback at DC only. The 1 F capacitors drive the
* inputs, because an inductor alone resonates with the gate capacitance near 11 Hz.} 0 620 0 0 0.3 0.3 {}
C {code_shown.sym} 0 740 0 0 {name=title only_toplevel=false value="* fdota open-loop differential gain"}
C {code_shown.sym} 0 800 0 0 {name=cards only_toplevel=false value="* The extracted netlist can settle on a false DC solution with the outputs above VDD,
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
echo \\"ugf_mhz = $&ugf_mhz\\"
echo \\"ac_pm_deg = $&pm\\"
.endc"}
L 4 -300 -260 1660 -260 {}
L 4 1660 -260 1660 1460 {}
L 4 1660 1460 -300 1460 {}
L 4 -300 1460 -300 -260 {}
