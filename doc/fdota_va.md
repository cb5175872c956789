# fdota Verilog-A model

models/fdota.va is a behavioural model of fdota with the same eight ports, for simulating the CTIA channel around the OTA without the transistor netlist. It holds the DC gain, two poles, the input capacitance, soft limits on the differential output, a first-order common-mode loop and the supply current. Every parameter that a bench measures is written by models/fdota_va.tcl from the tt figures of a sign-off run, and the file names that run on its first line. OpenVAF compiles it (`make va` writes build/models/fdota.osdi), and ngspice 45 loads it with `osdi build/models/fdota.osdi` and a `.model NAME fdota` card, the instance being an N element.

| port | function in the model |
|---|---|
| VDD, VSS | the supply current flows from VDD to VSS, and every internal node is referred to VSS |
| INP, INN | differential input, a capacitance to VSS on each and no DC current |
| OUTP, OUTN | differential output, a transconductance and output resistance between them, and the CM drive on each |
| VCM | reference of the CM loop, no current |
| IBIAS | the reference current sinks to VSS through a resistor |

## Equations

The differential path has one internal node, which sets the second pole:

- v_f = (V(INP) - V(INN)) / (1 + s/w2), with w2 = 2 pi fp2.
- The current from OUTP to OUTN inside the model is i = v_od/r_o - g_m v_f + g_clamp v_soft (sp((v_od - vd_max)/v_soft) - sp((vd_min - v_od)/v_soft)), where v_od = V(OUTP) - V(OUTN), r_o = a0/g_m and sp(x) = ln(1 + e^x).

With a load C_L across the outputs and the inputs driven, the open-loop gain is a0 / ((1 + s/w1)(1 + s/w2)) with w1 = 1/(r_o C_L). When the outputs drive the inputs, as in unity-gain feedback, the input capacitances add C_in/2 to C_L. The clamp terms vanish between the limits (about 10^-31 A at v_od = 0) and take over beyond them with a knee v_soft wide, so every derivative stays continuous.

The common-mode loop has a second internal node:

- v_c = (V(VCM) - v_oc) / (1 + s/w_c), with v_oc = (V(OUTP) + V(OUTN))/2 taken from VSS.
- Each output is driven through g_cm towards vocm_open + T0 v_c.

The loop gain is T0/(1 + s/w_c), with w_c = 2 pi cm_ugf / sqrt(T0^2 - 1) so that it crosses unity at cm_ugf. VCM enters only at the loop's input, as in the circuit, so the output common mode settles at (vocm_open + T0 V(VCM)) / (1 + T0) and follows VCM by T0/(1 + T0). vocm_open is chosen so that this is VCM plus the run's output CM error at the run's VCM. The common-mode loop is first order by choice, which matches its gain and crossing but not its phase margin (see below).

The supply draws iq from VDD to VSS, and IBIAS sinks V(IBIAS) ibias/vbias to VSS. With the reference source at VDD, as in every bench, the current from VDD is iq plus the reference.

## Parameters

The values are those that `make va` wrote from the sign-off run below.

| parameter | value | from |
|---|---|---|
| a0 | 6459.5 (76.204 dB) | dc_gain row |
| gm | 413.8 uS (r_o = 15.61 Mohm) | ugf row at the 2 pF load, with fp2 |
| fp2 | 164.1 MHz | dm_phase_margin row and dm_ugf_mhz of the loop bench |
| cin | 0.2415 pF on each input | dm_ugf_mhz of the loop bench against the ugf row |
| vd_max, vd_min | 1.2596 V, -1.7705 V | vd_max and vd_min of the swing bench |
| cm_t0 | 8.878 (18.966 dB) | cm_t0_db of the loop bench |
| cm_ugf | 5.842 MHz (w_c / 2 pi = 662 kHz) | cm_ugf_mhz of the loop bench |
| vocm_open | 0.907915 V | vocm_err_mv of the op bench (0.801 mV) at VCM 0.9 V |
| iq | 178.10 uA | supply_current row less the 5 uA reference of the ac deck |
| ibias | 5 uA | IBIAS of the ac deck |

The two differential poles are solved together. The loop bench's crossing (30.53 MHz) and margin (79.47 deg) fix w2 and the first pole with the inputs on the outputs. The ac bench's crossing (32.31 MHz) then fixes the first pole without them, and the ratio of the two first poles gives cin.

Four parameters are fixed in the generator, because no bench figure sets them:

| parameter | value | reason |
|---|---|---|
| vsoft | 20 mV | knee width of the swing limits |
| gclamp | 10 mS | beyond a limit, 200 uA of drive moves the output about 20 mV further |
| gcm | 1 mS | puts the CM drive's pole with cin near 660 MHz, far above the CM crossing |
| vbias | 0.631 V | IBIAS voltage of the schematic's tt operating point, as in the op bench's nodesets |

## Comparison with the extracted netlist at tt

`make va-check` runs the model in the set-ups of the sign-off benches at tt and compares it with the extracted layout's figures in the same run. The ac and swing decks of benches/ are used as they are. The loop and op decks are benches/va_loop.sp and benches/va_op.sp, because the model has no CMC and CMG pins and no inner nodes. They keep the loop bench's differential probe, take the CM loop gain from the output CM response H to VCM as T = H/(1 - H), and print the op bench's supply current and output CM error. Every row must agree within 10%. The gains are compared as V/V, the output CM as VCM plus its error within 10% of VCM, and the model's output CM error must also lie within the -10 to 10 mV of the cms_error row.

The extracted figures are those of `signoff run signoff/ota.toml` on the tool-drawn layout (values.csv sha256 b111f188ddaf589a...). The model figures are from `make va-check` on that run.

| figure | model | extracted | apart |
|---|---|---|---|
| DC gain, ac bench | 76.204 dB | 76.204 dB | 0.00% as V/V |
| UGF, ac bench | 32.316 MHz | 32.309 MHz | 0.02% |
| DM phase margin, loop bench | 79.456 deg | 79.469 deg | 0.02% |
| DM loop UGF, loop bench | 30.570 MHz | 30.530 MHz | 0.13% |
| CM loop gain | 18.966 dB | 18.966 dB | 0.00% as V/V |
| CM loop UGF | 5.850 MHz | 5.842 MHz | 0.14% |
| output CM minus VCM, op bench | 0.801 mV | 0.801 mV | 0 mV |
| supply current, op bench | 183.10 uA | 183.10 uA | 0.00% |
| CTIA swing, swing bench | 3.085 V | 3.030 V | 1.82% |
| CM phase margin | 95.97 deg | 90.43 deg | not compared |

The CM phase margin is not compared, because a first-order loop with this gain and crossing has 96 deg. The extracted loop has a little more phase lag at its crossing.

The model's swing is 1.8% wide, because its drive current is not bounded. Past the lower limit the input error keeps growing with the integrated charge, and by the end of the bench the output sits 86 mV beyond vd_min.

## Limits of the model

The model holds at tt and at the nominal 5 uA reference only. It has no noise, offset, mismatch, PSRR, CMRR, slew-rate limit, input common-mode range or temperature dependence, and its supply current and poles do not follow the reference current. The cell's own output capacitance is folded into gm at the benches' 2 pF load, so the UGF at another load scales as though the cell had none. The CM output is stiffer than the circuit's (1 mS through the loop), and a single-ended load on one output is therefore held more firmly than in the circuit.
