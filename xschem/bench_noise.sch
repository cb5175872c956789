v {xschem version=3.4.7 file_version=1.2
* Written by bidgm sch from build/ota.par
}
G {}
K {}
V {}
S {}
E {}
T {* fdota integrated differential output noise in unity-gain feedback} -200 -200 0 0 0.6 0.6 {}
C {vsource.sym} 0 0 0 0 {name=VDD value=\{vdd\}}
N 0 -30 0 -50 {lab=vdd}
C {lab_pin.sym} 0 -50 0 1 {name=l1 lab=vdd}
N 0 30 0 50 {lab=0}
C {lab_pin.sym} 0 50 0 1 {name=l2 lab=0}
C {vsource.sym} 260 0 0 0 {name=VCM value="dc 0.9 ac 1"}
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
C {vsource.sym} 1300 0 0 0 {name=VFBP value="dc 0 ac 0"}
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
T {* VCM carries the AC stimulus of the output noise, whose input-referred part is not used. The
* input-referred density is taken from a second analysis with its input in the feedback path.} 0 380 0 0 0.3 0.3 {}
C {code_shown.sym} 0 480 0 0 {name=title only_toplevel=false value="* fdota integrated differential output noise in unity-gain feedback"}
C {code_shown.sym} 0 540 0 0 {name=cards only_toplevel=false value="* The extracted netlist can settle on a false DC solution with the outputs above VDD,
* at some corners and mismatch samples. The nodesets start Newton near the real one.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9

* ngspice 45 runs no noise analysis under KLU, so this deck keeps the default solver.
.control
set num_threads=1
op
noise v(outp,outn) VCM dec 20 1 1G
setplot noise2
let vn = onoise_total*1e6
echo \\"vn_out_uv = $&vn\\"

* INPUT-REFERRED DENSITY
* VFBP is the input of the second analysis, with the stimulus of VCM taken off. One point a
* decade puts 1 kHz and 100 kHz first and last in the spectrum, the plot before the integral.
alter VCM acmag=0
alter VFBP acmag=1
noise v(outp,outn) VFBP dec 1 1k 100k
setplot previous
let vin_1k = inoise_spectrum[0]*1e9
let vin_100k = inoise_spectrum[2]*1e9
echo \\"vn_in_1k_nv = $&vin_1k\\"
echo \\"vn_in_100k_nv = $&vin_100k\\"
.endc"}
L 4 -300 -260 1660 -260 {}
L 4 1660 -260 1660 1140 {}
L 4 1660 1140 -300 1140 {}
L 4 -300 1140 -300 -260 {}
