v {xschem version=3.4.7 file_version=1.2
* Written by bidgm sch from build/ota.par
}
G {}
K {}
V {}
S {}
E {}
T {* fdota input offset in unity-gain feedback, one mismatch sample per run} -200 -200 0 0 0.6 0.6 {}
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
C {vsource.sym} 1300 0 0 0 {name=VFBP value=0}
N 1300 -30 1300 -50 {lab=inn}
C {lab_pin.sym} 1300 -50 0 1 {name=l15 lab=inn}
N 1300 30 1300 50 {lab=outp}
C {lab_pin.sym} 1300 50 0 1 {name=l16 lab=outp}
C {vsource.sym} 0 240 0 0 {name=VFBN value=0}
N 0 210 0 190 {lab=inp}
C {lab_pin.sym} 0 190 0 1 {name=l17 lab=inp}
N 0 270 0 290 {lab=outn}
C {lab_pin.sym} 0 290 0 1 {name=l18 lab=outn}
C {capa.sym} 260 240 0 0 {name=CLOAD value=\{cload\}}
N 260 210 260 190 {lab=outp}
C {lab_pin.sym} 260 190 0 1 {name=l19 lab=outp}
N 260 270 260 290 {lab=outn}
C {lab_pin.sym} 260 290 0 1 {name=l20 lab=outn}
C {code_shown.sym} 0 380 0 0 {name=title only_toplevel=false value="* fdota input offset in unity-gain feedback, one mismatch sample per run"}
C {code_shown.sym} 0 440 0 0 {name=cards only_toplevel=false value="* signoff runs this deck through benches/dcop.tcl, which tries Newton from these nodesets
* (the schematic's operating point at tt) first, then gmin stepping, then source stepping.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9

.nodeset v(xdut.xcore.cms)=0.901 v(xdut.xcore.tail)=0.228 v(xdut.xcore.fp)=1.558 v(xdut.xcore.fn)=1.558

.nodeset v(xdut.xcore.xp)=0.210 v(xdut.xcore.xn)=0.210 v(xdut.xcore.vbp)=0.687 v(xdut.xcore.vbpc)=0.474

.nodeset v(xdut.xcore.vbnc)=0.933 v(ibias)=0.631 v(xdut.cmc)=0.688 v(xdut.xcore.cmd)=0.687 v(xdut.xcore.cmt)=0.232

* KLU solves the extracted cell three to four times faster than the default solver, with
* the same figures (loop bench at tt: every figure to the last printed digit).
.option klu

.control
set num_threads=1
op
let vos = (v(outp) - v(outn))*1e3
let vocm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
echo \\"vos_mv = $&vos\\"
echo \\"vocm_err_mv = $&vocm\\"
.endc"}
L 4 -300 -260 1660 -260 {}
L 4 1660 -260 1660 980 {}
L 4 1660 980 -300 980 {}
L 4 -300 980 -300 -260 {}
