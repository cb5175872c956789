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
B 5 -142.5 -82.5 -137.5 -77.5 {name=INP dir=inout}
L 4 -140 -80 -100 -80 {}
T {INP} -95 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INN dir=inout}
L 4 -140 -40 -100 -40 {}
T {INN} -95 -46 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=OUTP dir=inout}
L 4 140 -40 100 -40 {}
T {OUTP} 95 -46 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=OUTN dir=inout}
L 4 140 0 100 0 {}
T {OUTN} 95 -6 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VCM dir=inout}
L 4 -140 0 -100 0 {}
T {VCM} -95 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=IBIAS dir=inout}
L 4 -140 40 -100 40 {}
T {IBIAS} -95 34 0 0 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=CMC dir=inout}
L 4 140 40 100 40 {}
T {CMC} 95 34 0 1 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=CMG dir=inout}
L 4 -140 80 -100 80 {}
T {CMG} -95 74 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 100 -125 0 1 0.25 0.25 {}
