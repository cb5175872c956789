# fdota datasheet

fdota is a fully differential folded-cascode OTA on sky130A for the charge amplifier of a photodiode readout. An NMOS input pair folds into PMOS cascodes over a low-voltage cascode bias, and the output common mode is sensed by two 15 Mohm resistor chains and held at VCM by an NMOS CMFB pair that trims part of the PMOS sources. It runs from 1.8 V at 183 uA, drives 2 pF across its outputs with 76 dB of gain and 32 MHz of unity-gain frequency at tt, and keeps more than 60 dB and 25 MHz at every corner. The cell is sized by `bin/bidgm size fdota` and drawn by `bin/bidgm layout ota -style centroid`. Its sizing and layout are explained in doc/fdota_sizing.md.

Every figure below is from the sign-off run of the tool-drawn layout with resistance and capacitance extracted (`signoff run signoff/ota.toml`, SIGNOFF PASS), unless a line names another run.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| INP, INN | input | differential input, common mode 0.9 V |
| OUTP, OUTN | output | differential output, common mode held at VCM |
| VCM | input | output common-mode reference, 0.9 V, gate of the CMFB pair (no DC current) |
| IBIAS | input | reference current, 5 uA sunk from a source at VDD, held by 1.04 pF of MiM |

The cell fdota_core brings out the CM loop break as CMC and CMG for the loop bench. fdota straps them in metal. The LEF abstract is lef/fdota.lef (124.0 x 119.0 um, pins on metal4 at the left edge).

## Specification

The limit is the specification's. The worst figure is over the five corners and the twelve crossings of signoff/ota.toml (the mismatch rows over 40 samples at each corner they name), and the margin is its distance to the limit.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| DC gain | at least 60 dB | 71.81 dB | ss_low_rc | 11.81 dB |
| unity-gain frequency | at least 20 MHz | 25.34 MHz | ss | 5.34 MHz |
| DM phase margin | at least 60 deg | 79.23 deg | sf_low_cold | 19.23 deg |
| CM phase margin | at least 45 deg | 88.91 deg | sf | 43.91 deg |
| offset, mean -/+ 3 sigma of 40 samples | within 9 mV | -3.35 mV | tt | 5.65 mV |
| supply current | at most 200 uA | 183.91 uA | sf_high_hot | 16.09 uA |
| CMRR at 10 kHz (stretch) | at least 60 dB | 66.15 dB | tt, sample 26 | 6.15 dB |
| PSRR at 10 kHz (stretch) | at least 60 dB | 93.22 dB | tt, sample 2 | 33.22 dB |
| output noise, 1 Hz to 1 GHz (stretch) | at most 100 uV | 85.98 uV | ss_low_rc | 14.02 uV |
| CTIA swing (stretch) | at least 2 V | 2.67 V | ss_low_rc | 0.67 V |
| area (stretch) | at most 20000 um2 | 14794 um2 | | 5206 um2 |

The project adds rows of its own, with the same bars where the specification draws them at fewer corners.

| own row | limit | worst | where | margin |
|---|---|---|---|---|
| CMS minus VCM | within 10 mV | 4.85 mV | fs_high_hot | 5.15 mV |
| output CM minus VCM, every offset sample at tt | within 50 mV | 46.29 mV | sample 37 | 3.71 mV |
| offset at ss, ff, sf and fs | within 9 mV | -3.26 mV | ff | 5.74 mV |
| output CM minus VCM, every offset sample at ss, ff, sf and fs | within 50 mV | 49.83 mV | fs, sample 37 | 0.17 mV |

The output common mode of mismatch sample 37 lies 43.5 to 49.8 mV above VCM at every corner. The CM loop has only 19.6 dB of gain at low frequency, so mismatch in the CMFB pair and its mirrors reaches the output common mode with little reduction (doc/fdota_sizing.md, results). This row has the least margin of the cell.

## Typical performance

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| DC gain (dB) | 76.20 | 72.60 | 77.28 | 76.21 | 76.20 |
| unity-gain frequency (MHz) | 32.31 | 25.34 | 38.58 | 32.49 | 32.11 |
| DM phase margin (deg) | 79.47 | 80.13 | 79.38 | 79.38 | 79.59 |
| CM phase margin (deg) | 90.43 | 91.32 | 90.89 | 88.91 | 92.66 |
| supply current (uA) | 183.10 | 182.49 | 183.72 | 183.73 | 182.35 |
| CMS minus VCM (mV) | 0.75 | 3.17 | -1.28 | -2.13 | 4.01 |
| output noise (uV) | 73.83 | 83.89 | 66.69 | 73.78 | 73.88 |
| CTIA swing (V) | 3.03 | 2.68 | 3.35 | 3.03 | 3.03 |

The corners are those of the specification: tt at 1.8 V and 27 C, ss at 1.62 V and 125 C with high resistance and capacitance, ff at 1.98 V and -40 C with low ones, sf and fs at 1.8 V and 27 C. At 125 C the sense resistors' temperature coefficient, which ngspice does not apply, lowers the gain to 71.91 dB at ss and 71.10 dB at ss_low_rc (`make hotgain`).

![open-loop gain and phase at tt](fdota_bode.png)

The plot is the ac bench at tt: the inputs are driven through 1 F and the DC bias is held by 1 GH inductors from the outputs to the inputs. The second pole lies near 160 MHz, above the 32 MHz crossing.

![input offset of 40 mismatch samples at tt](fdota_offset.png)

The histogram holds the 40 offset samples of the offset bench at tt (unity-gain feedback, the kit's mismatch models). The mean is -0.06 mV and sigma 1.10 mV, so the mean -/+ 3 sigma lies within -3.35 and 3.23 mV.

## Swing and noise

The ctia_swing row reads 2.67 V or more at every corner, but it counts the outputs up to the rails after the loop has opened. By hand, the four saturation voltages of the output stacks add up to 0.53 V at worst (ss), inside the 0.6 V budget. The cascode bias holds the PMOS sources 0.24 V and the NMOS sinks 0.19 V above saturation, however, so each output stays in saturation only from 0.46 to 1.12 V at ss. A rerun of the swing bench that follows the gain along the ramp (`make swing-ends`) finds more than 60 dB over only 0.88 to 0.93 V of differential swing at 125 C and 1.50 to 1.55 V at -40 C, at the eight 1.62 V corners. This linear range is short of the 2 V that the CTIA needs and stays open in signoff/pending (bidgm:review:R5). The derivation is in doc/fdota_sizing.md, swing and noise of the tool-sized cell.

The integrated output noise at tt is 73.83 uV on the extracted layout, 72.68 uV on the schematic and 72.20 uV by hand from the input pair, the sources and the sinks with their flicker noise (5214 uV^2 by hand against 5282 uV^2 in `make noise-split`). The cascodes, which the hand method leaves out, account for most of the schematic's excess, and the wiring resistance of the extracted layout (about 90 ohm in series with each input) for the rest (`make noise-layout CORNER=tt`).

## Mismatch at the corners

The sign-off run draws the offset and output-CM samples at every corner and the CMRR and PSRR samples at tt. `bin/bidgm bench all -corners {tt ss ff} -mc 40 -seed 7` draws 40 other samples (seed 7) at tt, ss and ff for every bench that a mismatch row uses.

| figure, 40 samples from seed 7 | limit | tt | ss | ff |
|---|---|---|---|---|
| offset, mean -/+ 3 sigma (mV) | within 9 | -2.99 | -2.93 | -2.96 |
| CMRR at 10 kHz, worst sample (dB, stretch) | at least 60 | 68.10 | 68.54 | 67.19 |
| PSRR at 10 kHz, worst sample (dB, stretch) | at least 60 | 78.02 | 82.64 | 94.26 |
| output CM minus VCM, worst sample (mV, own row) | within 50 | -26.11 | -23.70 | -29.35 |

The worst CMRR comes from the same sample at all three corners, so it is set by mismatch rather than by the corner. These samples place the output common mode within 30 mV of VCM, while sample 37 of the sign-off run's seeds comes to within 0.2 mV of the 50 mV bar.

The same draw at sf and fs (`bin/bidgm bench all -corners {sf fs} -mc 40 -seed 7 -jobs 8`, 473 s) gives offsets of -2.91 and -2.94 mV and output CM errors of -29.5 and -22.2 mV. At fs the worst CMRR is 66.11 dB and the worst PSRR 62.09 dB. At sf the rej bench reads a CMRR of 27.5 dB in one sample and a PSRR of -40.5 dB in another. Both are false operating points, with CMS at 15.1 and 10.6 MV and both outputs at -0.9 V, because the rej bench finds its operating point by ngspice alone and not through benches/dcop.tcl. Neither is a figure of the cell, and both stand in signoff/pending as bidgm:bench:rej_dc.

## Crossings

The five corners leave out combinations of supply, temperature and passives. signoff/ota.toml holds twelve of them as corners of every row, so each one runs every bench in CI rather than once on the shortest bench. None fails.

| crossing | process, supply, temperature, passives | gain (dB) | UGF (MHz) | DM PM (deg) | CM PM (deg) | supply (uA) | CMS - VCM (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.62 V, -40 C, high | 76.46 | 35.75 | 79.47 | 93.29 | 181.69 | 2.47 |
| ff_hot_low | ff, 1.62 V, 125 C, low | 72.09 | 27.25 | 80.00 | 90.47 | 183.57 | -1.67 |
| ss_low_rc | ss, 1.62 V, 125 C, low | 71.81 | 26.93 | 79.58 | 92.07 | 182.49 | 3.17 |
| ff_high_rc | ff, 1.98 V, -40 C, high | 78.33 | 36.29 | 79.94 | 90.17 | 183.72 | -1.28 |
| sf_low_cold | sf, 1.62 V, -40 C | 76.04 | 37.37 | 79.23 | 90.71 | 183.12 | -3.64 |
| sf_low_hot | sf, 1.62 V, 125 C | 72.42 | 26.43 | 79.98 | 89.52 | 183.56 | -2.25 |
| sf_high_cold | sf, 1.98 V, -40 C | 77.73 | 37.41 | 79.38 | 89.51 | 183.83 | -1.97 |
| sf_high_hot | sf, 1.98 V, 125 C | 75.17 | 26.50 | 80.03 | 89.11 | 183.91 | -1.12 |
| fs_low_cold | fs, 1.62 V, -40 C | 76.14 | 36.88 | 79.48 | 95.00 | 181.59 | 3.89 |
| fs_low_hot | fs, 1.62 V, 125 C | 72.34 | 26.15 | 80.15 | 92.56 | 182.46 | 3.94 |
| fs_high_cold | fs, 1.98 V, -40 C | 77.74 | 36.91 | 79.62 | 94.34 | 182.09 | 4.65 |
| fs_high_hot | fs, 1.98 V, 125 C | 75.14 | 26.21 | 80.22 | 92.10 | 182.78 | 4.85 |

The noise and swing stretch rows run at the crossings too: 65.2 to 86.0 uV and 2.67 to 3.38 V. The mismatch rows (offset, output CM, CMRR and PSRR) are drawn at the corners that the rows name, not at the crossings.

## Layout

![fdota layout](fdota_layout.png)

The input pair is a common-centroid array of two rows, ABBA over BAAB, in its own P+ guard ring, and every row of fingers and of resistor segments ends in a dummy at each side. `bin/bidgm guard` finds the ring closed and every dummy in place. The transistors take the left half of the cell, and the 38 segments of the sense resistors, 113 um long, take the right half and set the height of 119 um. The eight CM capacitor units sit in two rows above the transistors.

## Sizing tables

![nfet_01v8 at tt](lut_nfet_01v8_tt.png)

![pfet_01v8 at tt](lut_pfet_01v8_tt.png)

These are the lookup tables that `bin/bidgm size fdota` reads (W = 10 um, VDS 0.9 V, VSB 0 V, tt), drawn by `bin/bidgm lut plot`. The input pair runs at L = 0.5 um near 20 S/A, the sources and cascodes at L = 1 and 0.5 um, and the mirrors of IBIAS at L = 2 um.

## Verilog-A model

models/fdota.va is a behavioural model of fdota with the same eight ports, for simulating the CTIA channel around the OTA without the transistor netlist. It holds the DC gain, two poles, the input capacitance, soft limits on the differential output, a first-order common-mode loop and the supply current. Every parameter that a bench measures is written by models/fdota_va.tcl from the tt figures of a sign-off run, and the file names that run on its first line. OpenVAF compiles it (`make va` writes build/models/fdota.osdi), and ngspice 45 loads it with `osdi build/models/fdota.osdi` and a `.model NAME fdota` card, the instance being an N element.

| port | function in the model |
|---|---|
| VDD, VSS | the supply current flows from VDD to VSS, and every internal node is referred to VSS |
| INP, INN | differential input, a capacitance to VSS on each and no DC current |
| OUTP, OUTN | differential output, a transconductance and output resistance between them, and the CM drive on each |
| VCM | reference of the CM loop, no current |
| IBIAS | the reference current sinks to VSS through a resistor |

### Equations

The differential path has one internal node, which sets the second pole:

- v_f = (V(INP) - V(INN)) / (1 + s/w2), with w2 = 2 pi fp2.
- The current from OUTP to OUTN inside the model is i = v_od/r_o - g_m v_f + g_clamp v_soft (sp((v_od - vd_max)/v_soft) - sp((vd_min - v_od)/v_soft)), where v_od = V(OUTP) - V(OUTN), r_o = a0/g_m and sp(x) = ln(1 + e^x).

With a load C_L across the outputs and the inputs driven, the open-loop gain is a0 / ((1 + s/w1)(1 + s/w2)) with w1 = 1/(r_o C_L). When the outputs drive the inputs, as in unity-gain feedback, the input capacitances add C_in/2 to C_L. The clamp terms vanish between the limits (about 10^-31 A at v_od = 0) and take over beyond them with a knee v_soft wide, so every derivative stays continuous.

The common-mode loop has a second internal node:

- v_c = (V(VCM) - v_oc) / (1 + s/w_c), with v_oc = (V(OUTP) + V(OUTN))/2 taken from VSS.
- Each output is driven through g_cm towards vocm_open + T0 v_c.

The loop gain is T0/(1 + s/w_c), with w_c = 2 pi cm_ugf / sqrt(T0^2 - 1) so that it crosses unity at cm_ugf. VCM enters only at the loop's input, as in the circuit, so the output common mode settles at (vocm_open + T0 V(VCM)) / (1 + T0) and follows VCM by T0/(1 + T0). vocm_open is chosen so that this is VCM plus the run's output CM error at the run's VCM. The common-mode loop is first order by choice, which matches its gain and crossing but not its phase margin (see below).

The supply draws iq from VDD to VSS, and IBIAS sinks V(IBIAS) ibias/vbias to VSS. With the reference source at VDD, as in every bench, the current from VDD is iq plus the reference.

### Parameters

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

### Comparison with the extracted netlist at tt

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

### Limits of the model

The model holds at tt and at the nominal 5 uA reference only. It has no noise, offset, mismatch, PSRR, CMRR, slew-rate limit, input common-mode range or temperature dependence, and its supply current and poles do not follow the reference current. The cell's own output capacitance is folded into gm at the benches' 2 pF load, so the UGF at another load scales as though the cell had none. The CM output is stiffer than the circuit's (1 mS through the loop), and a single-ended load on one output is therefore held more firmly than in the circuit.

## Runs

| figure | run |
|---|---|
| specification, typical performance, crossings | `signoff run signoff/ota.toml` on the tool-drawn layout (build/signoff/ota/spec/table.md and values.csv) |
| Bode plot and offset histogram | `make datasheet-figures` (doc/figures.tcl) on the spec folder of that run |
| swing limits at 1.62 V | `make opinfo` at ss and the 1.62 V crossings, `make swing-ends` |
| noise breakdown | `make noise-split CORNER=tt`, `make noise-layout CORNER=tt` |
| mismatch at tt, ss and ff with seed 7 | `bin/bidgm bench all -corners {tt ss ff} -mc 40 -seed 7 -jobs 3` (1655 s wall, 4240 s CPU) |
| gain at 125 C | `make hotgain` |
| layout picture | `make layout-picture` |
| table plots | `bin/bidgm lut plot nfet_01v8 tt -out doc/lut_nfet_01v8_tt.png`, and the same for pfet_01v8 |
| Verilog-A model and its comparison | `make va` on that run, then `make va-check` |
