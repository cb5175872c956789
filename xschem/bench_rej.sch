v {xschem version=3.4.7 file_version=1.2
* Written by bidgm sch from build/ota.par
}
G {}
K {}
V {}
S {}
E {}
T {* fdota CMRR and PSRR at 10 kHz, open loop, one mismatch sample per run} -200 -200 0 0 0.6 0.6 {}
C {vsource.sym} 0 0 0 0 {name=VDD value="dc \{vdd\} ac 0"}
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
C {code_shown.sym} 0 620 0 0 {name=title only_toplevel=false value="* fdota CMRR and PSRR at 10 kHz, open loop, one mismatch sample per run"}
C {code_shown.sym} 0 680 0 0 {name=cards only_toplevel=false value="* signoff runs this deck through benches/dcop.tcl, which tries Newton from these nodesets
* (the schematic's operating point at tt) first, then gmin stepping, then source stepping,
* and holds each ac run to the operating point that it has judged.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9

.nodeset v(xdut.xcore.cms)=0.901 v(xdut.xcore.tail)=0.228 v(xdut.xcore.fp)=1.558 v(xdut.xcore.fn)=1.558

.nodeset v(xdut.xcore.xp)=0.210 v(xdut.xcore.xn)=0.210 v(xdut.xcore.vbp)=0.687 v(xdut.xcore.vbpc)=0.474

.nodeset v(xdut.xcore.vbnc)=0.933 v(ibias)=0.631 v(xdut.cmc)=0.688 v(xdut.xcore.cmd)=0.687 v(xdut.xcore.cmt)=0.232

* 1 pA/V from every node to ground. Without it, each of the three ways ended with an xhigh_po
* error at ff in sample 70037 of seed 7, and with it Newton reaches the real solution there.
.option rshunt=1e12

* dcop.tcl keeps the operating point of each ac run as a plot of its own, which shifts the
* plot numbers, so each ac plot is named from $curplot.

* KLU solves the extracted cell three to four times faster than the default solver, with
* the same figures (loop bench at tt: every figure to the last printed digit).
.option klu

.control
set num_threads=1
op
ac lin 1 10k 10k
set dm = $curplot
let adm = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
alter VACN acphase=0
ac lin 1 10k 10k
set cm = $curplot
let acm = mag((v(outp) - v(outn))/((v(inp) + v(inn))/2))
alter VACP acmag=0
alter VACN acmag=0
alter VDD acmag=1
ac lin 1 10k 10k
set supply = $curplot
let avdd = mag(v(outp) - v(outn))
let cmrr = db(\{$dm\}.adm/\{$cm\}.acm)
let psrr = db(\{$dm\}.adm/\{$supply\}.avdd)
echo \\"cmrr_db = $&cmrr\\"
echo \\"psrr_db = $&psrr\\"
.endc"}
L 4 -300 -260 1660 -260 {}
L 4 1660 -260 1660 1640 {}
L 4 1660 1640 -300 1640 {}
L 4 -300 1640 -300 -260 {}
