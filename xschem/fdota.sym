v {xschem version=3.4.7 file_version=1.2
* Written by bidgm sch from build/ota.par
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -100 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 0 140 0 100 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=INP dir=inout}
L 4 -140 -60 -100 -60 {}
T {INP} -95 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=INN dir=inout}
L 4 -140 -20 -100 -20 {}
T {INN} -95 -26 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=inout}
L 4 140 -20 100 -20 {}
T {OUTP} 95 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=inout}
L 4 140 20 100 20 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VCM dir=inout}
L 4 -140 20 -100 20 {}
T {VCM} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=IBIAS dir=inout}
L 4 -140 60 -100 60 {}
T {IBIAS} -95 54 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 100 -125 0 1 0.25 0.25 {}
