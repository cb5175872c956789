v {xschem version=3.4.7 file_version=1.2
* Written by bidgm sch from build/ota.par
}
G {}
K {}
V {}
S {}
E {}
T {* fdota operating point in unity-gain feedback at VCM} -200 -200 0 0 0.6 0.6 {}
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
C {vsource.sym} 520 240 0 0 {name=VREPS value=\{vdd\}}
N 520 210 520 190 {lab=vrep}
C {lab_pin.sym} 520 190 0 1 {name=l21 lab=vrep}
N 520 270 520 290 {lab=0}
C {lab_pin.sym} 520 290 0 1 {name=l22 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=REP_1 L=1 W=10 nf=1 model=pfet_01v8 spiceprefix=X}
N 800 270 800 290 {lab=rep}
C {lab_pin.sym} 800 290 0 1 {name=l23 lab=rep}
N 760 240 740 240 {lab=xdut.cmc}
C {iopin.sym} 740 240 0 1 {name=l24 lab=xdut.cmc}
N 800 210 800 190 {lab=vrep}
C {lab_pin.sym} 800 190 0 1 {name=l25 lab=vrep}
N 800 240 840 240 {lab=vrep}
C {lab_pin.sym} 840 240 0 1 {name=l26 lab=vrep}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=REP_2 L=1 W=10 nf=1 model=pfet_01v8 spiceprefix=X}
N 1060 270 1060 290 {lab=rep}
C {lab_pin.sym} 1060 290 0 1 {name=l27 lab=rep}
N 1020 240 1000 240 {lab=xdut.cmc}
C {iopin.sym} 1000 240 0 1 {name=l28 lab=xdut.cmc}
N 1060 210 1060 190 {lab=vrep}
C {lab_pin.sym} 1060 190 0 1 {name=l29 lab=vrep}
N 1060 240 1100 240 {lab=vrep}
C {lab_pin.sym} 1100 240 0 1 {name=l30 lab=vrep}
C {vcvs.sym} 1300 240 0 0 {name=EREP value=1}
N 1300 210 1300 190 {lab=repd}
C {lab_pin.sym} 1300 190 0 1 {name=l31 lab=repd}
N 1300 270 1300 290 {lab=0}
C {lab_pin.sym} 1300 290 0 1 {name=l32 lab=0}
N 1260 220 1240 220 {lab=xdut.xcore.fp}
C {iopin.sym} 1240 220 0 1 {name=l33 lab=xdut.xcore.fp}
N 1260 260 1240 260 {lab=0}
C {lab_pin.sym} 1240 260 0 0 {name=l34 lab=0}
C {vsource.sym} 0 480 0 0 {name=VREP value=0}
N 0 450 0 430 {lab=rep}
C {lab_pin.sym} 0 430 0 1 {name=l35 lab=rep}
N 0 510 0 530 {lab=repd}
C {lab_pin.sym} 0 530 0 1 {name=l36 lab=repd}
T {* REPLICA OF THE CONTROLLED PMOS SOURCE
* Same device as XM3C, gate on the strapped CMC line and drain held at the folding node,
* so its current is the controlled current without probing a device inside the cell.
* It has its own supply to keep it out of idd_ua.} 0 620 0 0 0.3 0.3 {}
C {code_shown.sym} 0 760 0 0 {name=title only_toplevel=false value="* fdota operating point in unity-gain feedback at VCM"}
C {code_shown.sym} 0 820 0 0 {name=cards only_toplevel=false value="* signoff runs this deck through benches/dcop.tcl, which tries Newton from these nodesets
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
let idd = -i(VDD)*1e6
let cms = (v(xdut.xcore.cms) - v(vcm))*1e3
let vocm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let ictrl = i(VREP)*1e6
echo \\"idd_ua = $&idd\\"
echo \\"cms_err_mv = $&cms\\"
echo \\"vocm_err_mv = $&vocm\\"
echo \\"ictrl_ua = $&ictrl\\"
.endc"}
L 4 -300 -260 1660 -260 {}
L 4 1660 -260 1660 1440 {}
L 4 1660 1440 -300 1440 {}
L 4 -300 1440 -300 -260 {}
