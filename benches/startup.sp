* fdota start-up from zero in unity-gain feedback at VCM

VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VCM vcm 0 dc 0.9 pwl({vcm_delay} 0 {vcm_delay + rise} 0.9)
IBIAS vdd ibias dc 5u pwl({ibias_delay} 0 {ibias_delay + rise} 5u)
XDUT vdd 0 inp inn outp outn vcm ibias fdota
VFBP inn outp 0
VFBN inp outn 0
CLOAD outp outn {cload}

* The op takes the dc values at the full supply, and each tran starts from zero (uic). The deck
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
    echo "Error: the $run start-up did not begin from zero"
  end
  let stop = time[length(time) - 1]
  let window = stop - 1u
  let cm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
  let dm = (v(outp) - v(outn) - {$operating}.vd_op)*1e3
  let idd = -i(VDD)*1e6
  meas tran startup_cm_mv min cm from=$&window to=$&stop
  meas tran startup_cm_mv max cm from=$&window to=$&stop
  meas tran startup_dm_mv min dm from=$&window to=$&stop
  meas tran startup_dm_mv max dm from=$&window to=$&stop
  meas tran idd_peak_ua max idd from=0 to=$&stop
end
.endc
.end
