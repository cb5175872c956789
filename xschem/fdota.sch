v {xschem version=3.4.7 file_version=1.2
* Written by bidgm sch from build/ota.par
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IBIAS}
C {fdota_core.sym} 200 0 0 0 {name=XCORE}
N 200 -140 200 -160 {lab=VDD}
C {lab_pin.sym} 200 -160 0 1 {name=l9 lab=VDD}
N 200 140 200 160 {lab=VSS}
C {lab_pin.sym} 200 160 0 1 {name=l10 lab=VSS}
N 60 -80 40 -80 {lab=INP}
C {lab_pin.sym} 40 -80 0 0 {name=l11 lab=INP}
N 60 -40 40 -40 {lab=INN}
C {lab_pin.sym} 40 -40 0 0 {name=l12 lab=INN}
N 340 -40 380 -40 {lab=OUTP}
C {lab_pin.sym} 380 -40 0 1 {name=l13 lab=OUTP}
N 340 0 380 0 {lab=OUTN}
C {lab_pin.sym} 380 0 0 1 {name=l14 lab=OUTN}
N 60 0 40 0 {lab=VCM}
C {lab_pin.sym} 40 0 0 0 {name=l15 lab=VCM}
N 60 40 40 40 {lab=IBIAS}
C {lab_pin.sym} 40 40 0 0 {name=l16 lab=IBIAS}
N 340 40 380 40 {lab=CMC}
C {lab_pin.sym} 380 40 0 1 {name=l17 lab=CMC}
N 60 80 40 80 {lab=CMC}
C {lab_pin.sym} 40 80 0 0 {name=l18 lab=CMC}
