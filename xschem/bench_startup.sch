v {xschem version=3.4.7 file_version=1.2
* Written by bidgm sch from build/ota.par
}
G {}
K {}
V {}
S {}
E {}
T {* fdota start-up from zero in unity-gain feedback at VCM} -200 -200 0 0 0.6 0.6 {}
C {vsource.sym} 0 0 0 0 {name=VDD value="dc \{vdd\} pwl(0 0 \{ramp\} \{vdd\})"}
N 0 -30 0 -50 {lab=vdd}
C {lab_pin.sym} 0 -50 0 1 {name=l1 lab=vdd}
N 0 30 0 50 {lab=0}
C {lab_pin.sym} 0 50 0 1 {name=l2 lab=0}
C {vsource.sym} 260 0 0 0 {name=VCM value="dc 0.9 pwl(\{vcm_delay\} 0 \{vcm_delay + rise\} 0.9)"}
N 260 -30 260 -50 {lab=vcm}
C {lab_pin.sym} 260 -50 0 1 {name=l3 lab=vcm}
N 260 30 260 50 {lab=0}
C {lab_pin.sym} 260 50 0 1 {name=l4 lab=0}
C {isource.sym} 520 0 0 0 {name=IBIAS value="dc 5e-06 pwl(\{ibias_delay\} 0 \{ibias_delay + rise\} 5e-06)"}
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
C {code_shown.sym} 0 380 0 0 {name=title only_toplevel=false value="* fdota start-up from zero in unity-gain feedback at VCM"}
C {code_shown.sym} 0 440 0 0 {name=cards only_toplevel=false value="* The op takes the dc values at the full supply, and each tran starts from zero (uic). The deck
* has no nodesets, because under uic ngspice starts the tran from them. Without them, Newton on
* the extracted cell carries an xhigh_po body out of range at ss -40 C, so the op begins with
* gmin stepping. KLU runs the extracted cell in a third of the default solver's time.
.param ramp=1u rise=1u vcm_delay=0 ibias_delay=0

.option noopiter

.option klu

.control
set num_threads=1
op
set operating = $curplot
let vd_op = v(outp) - v(outn)

* fast: VDD, VCM and IBIAS rise together in 1 us
tran 10n 22u 0 100n uic
set fast = $curplot

* slow: all three rise together in 100 us
alterparam ramp=100u
alterparam rise=100u
reset
tran 100n 121u 0 1u uic
set slow = $curplot

* late: VDD rises in 1 us, IBIAS from 5 us and VCM from 10 us, each in 1 us
alterparam ramp=1u
alterparam rise=1u
alterparam ibias_delay=5u
alterparam vcm_delay=10u
reset
tran 10n 32u 0 100n uic
set late = $curplot

* FIGURES
* Each error is read over the last 1 us of its run, 20 us after the last source has arrived,
* and the peak over the whole run. A run that did not begin at zero is void.
foreach run $fast $slow $late
  setplot $run
  let start = abs(v(outp)[0]) + abs(v(outn)[0]) + abs(v(ibias)[0])
  if start > 1m
    echo \\"Error: the $run start-up did not begin from zero\\"
  end
  let stop = time[length(time) - 1]
  let window = stop - 1u
  let cm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
  let dm = (v(outp) - v(outn) - \{$operating\}.vd_op)*1e3
  let idd = -i(VDD)*1e6
  meas tran startup_cm_mv min cm from=$&window to=$&stop
  meas tran startup_cm_mv max cm from=$&window to=$&stop
  meas tran startup_dm_mv min dm from=$&window to=$&stop
  meas tran startup_dm_mv max dm from=$&window to=$&stop
  meas tran idd_peak_ua max idd from=0 to=$&stop
end
.endc"}
L 4 -300 -260 1660 -260 {}
L 4 1660 -260 1660 1680 {}
L 4 1660 1680 -300 1680 {}
L 4 -300 1680 -300 -260 {}
