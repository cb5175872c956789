v {xschem version=3.4.7 file_version=1.2
* Written by bidgm sch from build/ota.par
}
G {}
K {}
V {}
S {}
E {}
T {* fdota CTIA swing with 200 fF MiM feedback, outputs preset to opposite ends, balanced input current} -200 -200 0 0 0.6 0.6 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=CFP W=9.85 L=9.85 model=cap_mim_m3_1 spiceprefix=X}
N 0 210 0 190 {lab=inn}
C {lab_pin.sym} 0 190 0 1 {name=l17 lab=inn}
N 0 270 0 290 {lab=platep}
C {lab_pin.sym} 0 290 0 1 {name=l18 lab=platep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 240 0 0 {name=CFN W=9.85 L=9.85 model=cap_mim_m3_1 spiceprefix=X}
N 260 210 260 190 {lab=inp}
C {lab_pin.sym} 260 190 0 1 {name=l19 lab=inp}
N 260 270 260 290 {lab=platen}
C {lab_pin.sym} 260 290 0 1 {name=l20 lab=platen}
C {vsource.sym} 520 240 0 0 {name=VPREP value="\{vdd - 0.2\}"}
N 520 210 520 190 {lab=prep}
C {lab_pin.sym} 520 190 0 1 {name=l21 lab=prep}
N 520 270 520 290 {lab=0}
C {lab_pin.sym} 520 290 0 1 {name=l22 lab=0}
C {vsource.sym} 780 240 0 0 {name=VPREN value=0.2}
N 780 210 780 190 {lab=pren}
C {lab_pin.sym} 780 190 0 1 {name=l23 lab=pren}
N 780 270 780 290 {lab=0}
C {lab_pin.sym} 780 290 0 1 {name=l24 lab=0}
C {vsource.sym} 1040 240 0 0 {name=VRST value="pwl(0 1 1u 1 1.01u 0)"}
N 1040 210 1040 190 {lab=rst}
C {lab_pin.sym} 1040 190 0 1 {name=l25 lab=rst}
N 1040 270 1040 290 {lab=0}
C {lab_pin.sym} 1040 290 0 1 {name=l26 lab=0}
C {vsource.sym} 1300 240 0 0 {name=VINT value="pwl(0 0 1.02u 0 1.03u 1)"}
N 1300 210 1300 190 {lab=int}
C {lab_pin.sym} 1300 190 0 1 {name=l27 lab=int}
N 1300 270 1300 290 {lab=0}
C {lab_pin.sym} 1300 290 0 1 {name=l28 lab=0}
C {switch_ngspice.sym} 0 480 0 0 {name=SRIP model=switch device_model=""}
N 0 450 0 430 {lab=inn}
C {lab_pin.sym} 0 430 0 1 {name=l29 lab=inn}
N 0 510 0 530 {lab=outp}
C {lab_pin.sym} 0 530 0 1 {name=l30 lab=outp}
N -40 480 -60 480 {lab=rst}
C {lab_pin.sym} -60 480 0 0 {name=l31 lab=rst}
N -40 500 -60 500 {lab=0}
C {lab_pin.sym} -60 500 0 0 {name=l32 lab=0}
C {switch_ngspice.sym} 260 480 0 0 {name=SRIN model=switch device_model=""}
N 260 450 260 430 {lab=inp}
C {lab_pin.sym} 260 430 0 1 {name=l33 lab=inp}
N 260 510 260 530 {lab=outn}
C {lab_pin.sym} 260 530 0 1 {name=l34 lab=outn}
N 220 480 200 480 {lab=rst}
C {lab_pin.sym} 200 480 0 0 {name=l35 lab=rst}
N 220 500 200 500 {lab=0}
C {lab_pin.sym} 200 500 0 0 {name=l36 lab=0}
C {switch_ngspice.sym} 520 480 0 0 {name=SRPP model=switch device_model=""}
N 520 450 520 430 {lab=platep}
C {lab_pin.sym} 520 430 0 1 {name=l37 lab=platep}
N 520 510 520 530 {lab=prep}
C {lab_pin.sym} 520 530 0 1 {name=l38 lab=prep}
N 480 480 460 480 {lab=rst}
C {lab_pin.sym} 460 480 0 0 {name=l39 lab=rst}
N 480 500 460 500 {lab=0}
C {lab_pin.sym} 460 500 0 0 {name=l40 lab=0}
C {switch_ngspice.sym} 780 480 0 0 {name=SRPN model=switch device_model=""}
N 780 450 780 430 {lab=platen}
C {lab_pin.sym} 780 430 0 1 {name=l41 lab=platen}
N 780 510 780 530 {lab=pren}
C {lab_pin.sym} 780 530 0 1 {name=l42 lab=pren}
N 740 480 720 480 {lab=rst}
C {lab_pin.sym} 720 480 0 0 {name=l43 lab=rst}
N 740 500 720 500 {lab=0}
C {lab_pin.sym} 720 500 0 0 {name=l44 lab=0}
C {switch_ngspice.sym} 1040 480 0 0 {name=SIP model=switch device_model=""}
N 1040 450 1040 430 {lab=platep}
C {lab_pin.sym} 1040 430 0 1 {name=l45 lab=platep}
N 1040 510 1040 530 {lab=outp}
C {lab_pin.sym} 1040 530 0 1 {name=l46 lab=outp}
N 1000 480 980 480 {lab=int}
C {lab_pin.sym} 980 480 0 0 {name=l47 lab=int}
N 1000 500 980 500 {lab=0}
C {lab_pin.sym} 980 500 0 0 {name=l48 lab=0}
C {switch_ngspice.sym} 1300 480 0 0 {name=SIN model=switch device_model=""}
N 1300 450 1300 430 {lab=platen}
C {lab_pin.sym} 1300 430 0 1 {name=l49 lab=platen}
N 1300 510 1300 530 {lab=outn}
C {lab_pin.sym} 1300 530 0 1 {name=l50 lab=outn}
N 1260 480 1240 480 {lab=int}
C {lab_pin.sym} 1240 480 0 0 {name=l51 lab=int}
N 1260 500 1240 500 {lab=0}
C {lab_pin.sym} 1240 500 0 0 {name=l52 lab=0}
C {isource.sym} 0 720 0 0 {name=IINP value="pwl(0 0 1.1u 0 1.2u 100n)"}
N 0 690 0 670 {lab=0}
C {lab_pin.sym} 0 670 0 1 {name=l53 lab=0}
N 0 750 0 770 {lab=inn}
C {lab_pin.sym} 0 770 0 1 {name=l54 lab=inn}
C {isource.sym} 260 720 0 0 {name=IINN value="pwl(0 0 1.1u 0 1.2u 100n)"}
N 260 690 260 670 {lab=inp}
C {lab_pin.sym} 260 670 0 1 {name=l55 lab=inp}
N 260 750 260 770 {lab=0}
C {lab_pin.sym} 260 770 0 1 {name=l56 lab=0}
T {* FEEDBACK CAPACITORS AND RESET
* In reset each input is joined to its output and the capacitor's output plate is held at
* the preset level, so integration starts with the outputs at opposite ends of the range.

* BALANCED INPUT CURRENT} 0 860 0 0 0.3 0.3 {}
C {code_shown.sym} 0 1020 0 0 {name=title only_toplevel=false value="* fdota CTIA swing with 200 fF MiM feedback, outputs preset to opposite ends, balanced input current"}
C {code_shown.sym} 0 1080 0 0 {name=cards only_toplevel=false value=".model switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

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
echo \\"vout_pp_v = $&pp\\"
.endc"}
L 4 -300 -260 1660 -260 {}
L 4 1660 -260 1660 1580 {}
L 4 1660 1580 -300 1580 {}
L 4 -300 1580 -300 -260 {}
