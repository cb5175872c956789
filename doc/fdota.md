# fdota datasheet

fdota is a fully differential folded-cascode OTA on sky130A for the charge amplifier of a photodiode readout. An NMOS input pair folds into PMOS cascodes over a low-voltage cascode bias, and the output common mode is sensed by two 15 Mohm resistor chains and held at VCM by an NMOS CMFB pair that trims part of the PMOS sources. It runs from 1.8 V at 184 uA, drives 2 pF across its outputs with 75 dB of gain and 32 MHz of unity-gain frequency at tt, and keeps more than 60 dB and 25 MHz at every corner. The cell is sized by `bin/bidgm size fdota` and drawn by `bin/bidgm layout ota -style centroid`. Its sizing and layout are explained in doc/fdota_sizing.md.

Every figure below is from the sign-off run of the tool-drawn layout with resistance and capacitance extracted (`signoff run signoff/ota.toml`, SIGNOFF PASS, values.csv sha256 0564c424), unless a line names another run.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| INP, INN | input | differential input, common mode 0.9 V |
| OUTP, OUTN | output | differential output, common mode held at VCM |
| VCM | input | output common-mode reference, 0.9 V, gate of the CMFB pair (no DC current) |
| IBIAS | input | reference current, 5 uA sunk from a source at VDD, held by 1.04 pF of MiM. The supply current follows it, so the supply current row holds only while IBIAS stays less than 8% above 5 uA (the row's margin at sf_high_hot). |

The cell fdota_core brings out the CM loop break as CMC and CMG for the loop bench. fdota straps them in metal. The LEF abstract is lef/fdota.lef (124.0 x 119.0 um, pins on metal4 at the left edge).

## Specification

The limit is the specification's. The worst figure is over the five corners and the twelve crossings of signoff/ota.toml (the mismatch rows over 40 samples at each corner they name), and the margin is its distance to the limit.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| DC gain | at least 60 dB | 71.67 dB | ff_hot_low | 11.67 dB |
| unity-gain frequency | at least 20 MHz | 25.17 MHz | ss | 5.17 MHz |
| DM phase margin | at least 60 deg | 78.88 deg | sf_low_cold | 18.88 deg |
| CM phase margin | at least 45 deg | 88.74 deg | sf | 43.74 deg |
| offset, mean -/+ 3 sigma of 40 samples | within 9 mV | 3.30 mV | tt | 5.70 mV |
| supply current | at most 200 uA | 184.94 uA | sf_high_hot | 15.06 uA |
| CMRR at 10 kHz (stretch) | at least 60 dB | 68.41 dB | tt, sample 12 | 8.41 dB |
| PSRR at 10 kHz (stretch) | at least 60 dB | 93.78 dB | tt, sample 18 | 33.78 dB |
| output noise, 1 Hz to 1 GHz (stretch) | at most 100 uV | 85.40 uV | ss_low_rc | 14.60 uV |
| CTIA swing (stretch) | at least 2 V | 2.68 V | ss_low_rc | 0.68 V |
| area (stretch) | at most 20000 um2 | 14794 um2 | | 5206 um2 |

The project adds rows of its own, with the same bars where the specification draws them at fewer corners.

| own row | limit | worst | where | margin |
|---|---|---|---|---|
| CMS minus VCM | within 10 mV | -7.54 mV | sf_low_hot | 2.46 mV |
| output CM minus VCM, every offset sample at tt | within 50 mV | -23.85 mV | sample 27 | 26.15 mV |
| offset at ss, ff, sf and fs | within 9 mV | 3.28 mV | ff | 5.72 mV |
| output CM minus VCM, every offset sample at ss, ff, sf and fs | within 50 mV | -27.18 mV | sf, sample 27 | 22.82 mV |
| output CM minus VCM after each start-up | within 20 mV | -7.49 mV | sf_low_hot, slow | 12.51 mV |
| differential output minus its op value after each start-up | within 10 mV | 0.33 uV | fs_low_cold, fast | 10.00 mV |

The two start-up rows are from the runs of the start-up bench below, not from the sign-off run.

The CMS error has the least margin of the cell. It is the correction current of the controlled sources divided by the CMFB pair's transconductance. It reads -5.6 to -7.5 mV at sf and its crossings and -1.0 to 1.3 mV at fs and its crossings, so it follows the skew between the nfet and the pfet. With the hand cell's bias diodes it was 4.85 mV at worst. The CM loop has only 18.7 dB of gain at low frequency, so mismatch in the CMFB pair and its mirrors reaches the output common mode with little reduction (doc/fdota_sizing.md, results).

## Typical performance

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| DC gain (dB) | 74.98 | 72.48 | 75.49 | 75.00 | 74.94 |
| unity-gain frequency (MHz) | 31.94 | 25.17 | 37.93 | 32.14 | 31.71 |
| DM phase margin (deg) | 79.23 | 80.00 | 79.00 | 79.13 | 79.36 |
| CM phase margin (deg) | 90.39 | 91.56 | 90.39 | 88.74 | 92.81 |
| supply current (uA) | 184.09 | 183.52 | 184.72 | 184.75 | 183.30 |
| CMS minus VCM (mV) | -3.28 | -1.73 | -4.87 | -6.33 | 0.10 |
| output noise (uV) | 73.24 | 83.33 | 66.09 | 73.20 | 73.29 |
| CTIA swing (V) | 3.03 | 2.69 | 3.35 | 3.03 | 3.03 |

The corners are those of the specification: tt at 1.8 V and 27 C, ss at 1.62 V and 125 C with high resistance and capacitance, ff at 1.98 V and -40 C with low ones, sf and fs at 1.8 V and 27 C. At 125 C the sense resistors' temperature coefficient, which ngspice does not apply, lowers the gain to 71.80 dB at ss and 70.99 dB at ss_low_rc (`make hotgain`).

![open-loop gain and phase at tt](fdota_bode.png)

The plot is the ac bench at tt: the inputs are driven through 1 F and the DC bias is held by 1 GH inductors from the outputs to the inputs. The second pole lies near 160 MHz, above the 32 MHz crossing.

![input offset of 40 mismatch samples at tt](fdota_offset.png)

The histogram holds the 40 offset samples of the offset bench at tt (unity-gain feedback, the kit's mismatch models). The mean is 0.04 mV and sigma 1.09 mV, so the mean -/+ 3 sigma lies within -3.22 and 3.30 mV.

## Swing

The ctia_swing row reads 2.68 V or more at every corner. As the specification defines it, the swing counts the outputs up to the rails after the loop has opened above saturation, so it is not the range over which the OTA holds its gain. By hand, the four saturation voltages of the output stacks add up to 0.53 V at worst (ss), inside the 0.6 V budget. The cascode bias holds the PMOS sources 0.15 V and the NMOS sinks 0.13 V above saturation at ss, so each output stays in saturation from 0.40 to 1.21 V there. The derivation is in the fdota hand sizing note, section "Swing and noise of the tool-sized cell".

### Linear swing

The linear swing is the range of differential output over which the gain along the swing bench's ramp stays above the 60 dB of the dc_gain row. `make swing-ends` reruns the bench's sign-off deck on the extracted layout at every corner and crossing with the outputs and inputs written out, and reads the gain over chords of 20 mV of output. The rerun integrates by Gear's method, because the trapezoidal rule of the sign-off deck makes the inputs ring by about 0.1 mV from one time point to the next at ff, which a chord reads as a gain below 60 dB.

| corner | gain at vd = 0 (dB) | vd above 60 dB (V) | linear swing (V) |
|---|---|---|---|
| tt | 75.2 | -1.104 to 1.065 | 2.168 |
| ss | 72.6 | -0.629 to 0.589 | 1.218 |
| ff | 75.8 | -1.354 to 1.233 | 2.587 |
| sf | 75.2 | -1.107 to 1.068 | 2.175 |
| fs | 75.2 | -1.101 to 1.060 | 2.161 |
| ss_cold | 74.9 | -0.861 to 0.855 | 1.716 |
| ff_hot_low | 71.8 | -0.669 to 0.596 | 1.265 |
| ss_low_rc | 71.8 | -0.640 to 0.569 | 1.209 |
| ff_high_rc | 76.6 | -1.356 to 1.275 | 2.631 |
| sf_low_cold | 74.4 | -0.873 to 0.864 | 1.737 |
| sf_low_hot | 72.2 | -0.650 to 0.596 | 1.246 |
| sf_high_cold | 76.4 | -1.349 to 1.257 | 2.606 |
| sf_high_hot | 74.5 | -1.148 to 1.120 | 2.268 |
| fs_low_cold | 74.4 | -0.867 to 0.858 | 1.725 |
| fs_low_hot | 72.2 | -0.646 to 0.593 | 1.239 |
| fs_high_cold | 76.5 | -1.355 to 1.257 | 2.613 |
| fs_high_hot | 74.6 | -1.149 to 1.123 | 2.272 |

The least linear swing is 1.209 V at ss_low_rc. It is 1.21 to 1.27 V at 1.62 V and 125 C, 1.72 to 1.74 V at 1.62 V and -40 C, 2.16 to 2.27 V at 1.8 V and 2.59 to 2.63 V at 1.98 V. The gain at vd = 0 lies within 0.4 dB of the ac bench's DC gain at the five corners. VCM = 0.9 V lies above the middle of the outputs' range at 1.62 V, so a CTIA that needs more linear swing there would take VCM nearer 0.8 V.

Under the trapezoidal rule the same reruns gave the upper end at ff as 0.709 V, where the inputs' ringing ended the range, and agreed with the table within 28 mV at tt, ss, sf, fs, ss_cold, ff_hot_low and ss_low_rc. With Gear's method vd_max of the swing bench lies up to 6 mV below that of the sign-off run at the 17 corners, and vd_min equals it.

The range is compared with the hand limits of the outputs, from the drain of the sink plus the VDSAT of the NMOS cascode (bottom) up to the folding node less the VDSAT of the PMOS cascode (top). At ss and the 1.62 V crossings the limits are those of the sizing note, section "Output limits at 1.62 V". At tt and ff they are the same sums from `make opinfo CORNER=C CELLS=build/xschem/fdota_core.spice`. The hand range is twice the distance from VCM to the nearer limit, since both outputs swing about VCM.

| corner | hand bottom (V) | lower output at the two ends (V) | hand top (V) | higher output at the two ends (V) | hand range (V) | vd_upper and -vd_lower (V) |
|---|---|---|---|---|---|---|
| tt | 0.321 | 0.356, 0.353 | 1.460 | 1.421, 1.457 | 1.120 | 1.065, 1.104 |
| ff | 0.264 | 0.278, 0.238 | 1.695 | 1.510, 1.591 | 1.272 | 1.233, 1.354 |
| ss | 0.397 | 0.592, 0.581 | 1.206 | 1.181, 1.210 | 0.612 | 0.589, 0.629 |
| ss_low_rc | 0.397 | 0.601, 0.577 | 1.206 | 1.171, 1.217 | 0.612 | 0.569, 0.640 |
| ss_cold | 0.276 | 0.456, 0.466 | 1.335 | 1.311, 1.327 | 0.870 | 0.855, 0.861 |
| ff_hot_low | 0.371 | 0.584, 0.559 | 1.218 | 1.180, 1.228 | 0.636 | 0.596, 0.669 |
| sf_low_cold | 0.260 | 0.447, 0.457 | 1.338 | 1.311, 1.330 | 0.876 | 0.864, 0.873 |
| sf_low_hot | 0.377 | 0.584, 0.567 | 1.211 | 1.180, 1.217 | 0.622 | 0.596, 0.650 |
| fs_low_cold | 0.272 | 0.455, 0.464 | 1.340 | 1.312, 1.331 | 0.880 | 0.858, 0.867 |
| fs_low_hot | 0.390 | 0.590, 0.573 | 1.214 | 1.183, 1.220 | 0.628 | 0.593, 0.646 |

At 1.62 V the top limit is the nearer one, and the higher output ends the range within 38 mV below to 11 mV above the hand top while the lower output is 180 mV or more above the bottom. At ff the bottom limit is the nearer one, and there the lower output ends the range within 26 mV below to 13 mV above the hand bottom while the higher output is 104 to 185 mV below the top. At tt the two limits lie 0.56 and 0.58 V from VCM, and both outputs end within 39 mV of theirs. The measured ends lie within 7% of the hand range at every corner of the table, so the comparison would catch a factor of 2 in the range or an end read at the wrong limit.

## Input common-mode range

The input common-mode range is the range of input common mode over which every device of the input pair, the tail and both cascodes is in saturation (|VDS| at least the model's VDSAT, as benches/fdota.judge judges it) with the outputs held at VCM by the CMFB. `make icmr ICMR_JOBS=3` puts the same DC shift on both feedback sources of the op bench, so the inputs sit that far from the outputs, and steps it from zero in 50 mV steps and then in 5 mV steps at each end, on the extracted layout at every corner and crossing. Every point is judged by the other rules of benches/fdota.judge, and the range ends at the first point that breaks one of them, at a device of the pair, tail or cascodes leaving saturation, or a step from a rail.

| corner | low end (V) | room below VCM (mV) | tail above VDSAT there (mV) | output CM - VCM there (mV) | high end (V) | how the high end is set | least margin there (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.749 | 150.6 | 5.6 | 49.4 | 1.610 | output CM | 524, NMOS cascode |
| ss | 0.749 | 151.2 | 8.8 | 48.8 | 1.616 | supply | 351, PMOS cascode |
| ff | 0.753 | 147.3 | 6.7 | 47.7 | 1.540 | output CM | 581, NMOS cascode |
| sf | 0.719 | 180.9 | 5.4 | 49.1 | 1.580 | output CM | 529, NMOS cascode |
| fs | 0.780 | 120.5 | 5.7 | 49.6 | 1.635 | output CM | 518, NMOS cascode |
| ss_cold | 0.789 | 110.9 | 6.2 | 49.1 | 1.565 | output CM | 481, PMOS cascode |
| ff_hot_low | 0.713 | 187.5 | 8.1 | 47.5 | 1.565 | output CM | 364, PMOS cascode |
| ss_low_rc | 0.749 | 151.2 | 8.8 | 48.8 | 1.616 | supply | 351, PMOS cascode |
| ff_high_rc | 0.753 | 147.3 | 6.7 | 47.7 | 1.540 | output CM | 581, NMOS cascode |
| sf_low_cold | 0.743 | 157.0 | 7.1 | 48.0 | 1.500 | output CM | 484, PMOS cascode |
| sf_low_hot | 0.699 | 200.8 | 7.2 | 49.2 | 1.570 | output CM | 357, PMOS cascode |
| sf_high_cold | 0.739 | 160.9 | 6.1 | 49.1 | 1.545 | output CM | 576, NMOS cascode |
| sf_high_hot | 0.699 | 201.4 | 8.7 | 48.6 | 1.600 | output CM | 459, NMOS cascode |
| fs_low_cold | 0.803 | 97.4 | 6.6 | 47.6 | 1.565 | output CM | 486, PMOS cascode |
| fs_low_hot | 0.760 | 140.4 | 7.8 | 49.6 | 1.616 | supply | 359, PMOS cascode |
| fs_high_cold | 0.800 | 100.3 | 6.4 | 49.7 | 1.590 | output CM | 566, NMOS cascode |
| fs_high_hot | 0.759 | 140.9 | 9.4 | 49.1 | 1.655 | output CM | 446, NMOS cascode |

The least room below VCM is 97.4 mV at fs_low_cold. The fs corners at -40 C and ss_cold have the least (97 to 111 mV), where the input pair's VGS is highest (0.736 V at fs_low_cold against 0.672 V at tt in `make opinfo`), and the corners at 125 C have 140 to 201 mV.

At every corner the low end is set by the output common mode, with the tail 5.4 to 9.4 mV above its VDSAT. As the inputs fall, the tail's VDS falls with them, and its current drops through its output conductance. The CM loop's 18.7 dB of gain leaves about a tenth of the resulting shift at the outputs, so the output common mode rises by nearly 50 mV before the tail's VDS reaches its VDSAT, and the next step puts CMS or the outputs' mean 50.0 to 52.6 mV above VCM, past the 50 mV of the judge. The tail's margin falls by about 0.77 mV per mV of input there (tt, ss and fs_low_cold), so at that rate the tail itself would leave saturation 7 to 12 mV lower, at points that give no figure.

At the high end no device of the pair, tail or cascodes comes near saturation. The output common mode falls by about 65 mV per volt of input (tt) and passes 50 mV below VCM at 1.50 to 1.66 V, and at ss, ss_low_rc and fs_low_hot the inputs reach the 1.62 V supply first. The least margin there is 351 mV or more.

The low end is compared with a hand estimate from the schematic's operating point at VCM (`make opinfo CORNER=C CELLS=build/xschem/fdota_core.spice`). The tail leaves saturation when its VDS falls to VDSAT0, and the input common mode is then VGS1 + VDSAT0, with VGS1 lowered by the body effect as the tail's node falls from VTAIL to VDSAT0, by gmbs1/gm1 per volt. The run's figure is the tail's margin at the low end extrapolated to zero along the last two points that held.

| corner | VGS1 (V) | gmbs1/gm1 | VTAIL (V) | VDSAT0 (V) | hand low end (V) | run, tail at VDSAT (V) |
|---|---|---|---|---|---|---|
| tt | 0.672 | 0.195 | 0.228 | 0.095 | 0.741 | 0.742 |
| ss | 0.641 | 0.197 | 0.261 | 0.123 | 0.737 | 0.737 |
| fs_low_cold | 0.736 | 0.201 | 0.168 | 0.075 | 0.792 | 0.794 |

The two agree within 2 mV. Without the body effect the hand estimate reads 0.767, 0.764 and 0.811 V, and a factor of 2 in VDSAT0 would move it by 75 to 123 mV. At the top by hand, the pair leaves saturation when the tail's node comes within VDSAT1 of the folding node (VDD - VSD3F, 1.558 V at tt and 1.323 V at ss), which puts the inputs at 2.41 V at tt and 2.07 V at ss, and above VDD even without the body effect (2.16 and 1.88 V). The run agrees that the top is not set by the pair.

## Noise

The integrated output noise at tt is 73.24 uV on the extracted layout and 72.10 uV on the schematic (`signoff sim signoff/ota.toml noise --corner tt --schematic`). The hand estimate of 72.20 uV from the input pair, the sources and the sinks with their flicker noise was worked on the cell with the hand cell's bias diodes, whose schematic read 72.68 uV. The sources and sinks keep their current and density under the new bias, and the estimate was not worked again. On the earlier bias `make noise-layout CORNER=tt` traced most of the layout's excess over the schematic to the wiring resistance in series with each input (about 90 ohm).

### Input-referred noise density

The noise bench refers the differential output noise to a source in the feedback path (VFBP) with a second `.noise` analysis, which gives the input-referred density of the closed loop. At 1 kHz the flicker noise of the input pair and the sinks dominates. The integrated row above cannot tell a doubled flicker density from the thermal noise at the load, so these are the figures the CTIA's noise is built on. They come from `signoff sim signoff/ota.toml noise` on the extracted layout at every corner and crossing.

| corner | 1 kHz (nV/rtHz) | 100 kHz (nV/rtHz) |
|---|---|---|
| tt | 199.7 | 29.96 |
| ss | 210.9 | 32.34 |
| ff | 198.3 | 29.32 |
| sf | 199.4 | 29.91 |
| fs | 200.0 | 30.02 |
| ss_cold | 194.6 | 28.84 |
| ff_hot_low | 213.1 | 32.60 |
| ss_low_rc | 210.9 | 32.34 |
| ff_high_rc | 198.3 | 29.32 |
| sf_low_cold | 195.7 | 28.97 |
| sf_low_hot | 211.5 | 32.39 |
| sf_high_cold | 196.8 | 29.12 |
| sf_high_hot | 212.8 | 32.55 |
| fs_low_cold | 196.1 | 29.04 |
| fs_low_hot | 212.5 | 32.54 |
| fs_high_cold | 197.1 | 29.18 |
| fs_high_hot | 213.7 | 32.71 |

In unity-gain feedback well below the unity-gain frequency the output density equals the input-referred density, which gives a second reading of the same figure. On the schematic at tt the output spectrum of the first analysis reads 199.67 and 29.90 nV/rtHz at 1 kHz and 100 kHz, against 199.70 and 29.90 nV/rtHz referred to the input.

## Mismatch at the corners

The sign-off run draws the offset and output-CM samples at every corner and the CMRR and PSRR samples at tt. `bin/bidgm bench all -corners {tt ss ff sf fs} -mc 40 -seed 7 -jobs 3` draws 40 other samples (seed 7) at all five corners for every bench that a mismatch row uses.

| figure, 40 samples from seed 7 | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| offset, mean -/+ 3 sigma (mV) | within 9 | -2.75 | -2.77 | -2.79 | -2.74 | -2.77 |
| CMRR at 10 kHz, worst sample (dB, stretch) | at least 60 | 68.87 | 69.46 | 67.96 | 70.39 | 66.93 |
| PSRR at 10 kHz, worst sample (dB, stretch) | at least 60 | 94.41 | 92.02 | 93.22 | 93.97 | 94.62 |
| output CM minus VCM, worst sample (mV, own row) | within 50 | -32.99 | -31.28 | -35.96 | -36.71 | -28.75 |

The worst CMRR comes from sample 70021 and the worst output CM from sample 70031 at every corner, so both are set by mismatch rather than by the corner. Every row is met at every corner.

The rej bench runs through benches/dcop.tcl like the op and offset benches, and each of its ac analyses is held to the operating point that dcop.tcl has judged. As a plain deck it had settled on false operating points in some samples (CMS at megavolts, both outputs below VSS), which read a CMRR as low as 27.5 dB and a PSRR as low as -40.5 dB. These were not figures of the cell (doc/fdota_sizing.md, DC operating point on the extracted cell).

## Crossings

The five corners leave out combinations of supply, temperature and passives. signoff/ota.toml holds twelve of them as corners of every row, so each one runs every bench in CI rather than once on the shortest bench. None fails.

| crossing | process, supply, temperature, passives | gain (dB) | UGF (MHz) | DM PM (deg) | CM PM (deg) | supply (uA) | CMS - VCM (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.62 V, -40 C, high | 74.77 | 35.12 | 79.14 | 92.86 | 182.75 | -0.90 |
| ff_hot_low | ff, 1.62 V, 125 C, low | 71.67 | 27.03 | 79.85 | 90.64 | 184.62 | -7.01 |
| ss_low_rc | ss, 1.62 V, 125 C, low | 71.70 | 26.75 | 79.45 | 92.38 | 183.52 | -1.73 |
| ff_high_rc | ff, 1.98 V, -40 C, high | 76.35 | 35.70 | 79.57 | 89.65 | 184.72 | -4.87 |
| sf_low_cold | sf, 1.62 V, -40 C | 74.29 | 36.69 | 78.88 | 89.76 | 184.33 | -7.08 |
| sf_low_hot | sf, 1.62 V, 125 C | 72.12 | 26.24 | 79.82 | 89.62 | 184.64 | -7.54 |
| sf_high_cold | sf, 1.98 V, -40 C | 76.10 | 36.88 | 79.02 | 89.01 | 184.83 | -5.60 |
| sf_high_hot | sf, 1.98 V, 125 C | 74.32 | 26.33 | 79.88 | 89.25 | 184.94 | -6.36 |
| fs_low_cold | fs, 1.62 V, -40 C | 74.24 | 36.12 | 79.10 | 94.83 | 182.55 | 0.44 |
| fs_low_hot | fs, 1.62 V, 125 C | 72.08 | 25.94 | 80.02 | 92.91 | 183.45 | -0.98 |
| fs_high_cold | fs, 1.98 V, -40 C | 75.99 | 36.29 | 79.25 | 94.29 | 183.03 | 1.29 |
| fs_high_hot | fs, 1.98 V, 125 C | 74.29 | 26.02 | 80.10 | 92.49 | 183.76 | -0.02 |

The noise and swing stretch rows run at the crossings too: 64.7 to 85.4 uV and 2.68 to 3.37 V. The mismatch rows (offset, output CM, CMRR and PSRR) are drawn at the corners that the rows name, not at the crossings.

## Start-up

The start-up bench powers the cell up from zero on every node, in unity-gain feedback at VCM with 2 pF across the outputs, and looks for a second stable state of the bias or the CM loop. The other benches start Newton from nodesets at the intended point and would not find one. Each transient starts at 0 V (`uic`), and the sources rise linearly as below.

| case | VDD, 0 to full | IBIAS, 0 to 5 uA | VCM, 0 to 0.9 V | errors read over |
|---|---|---|---|---|
| fast | 0 to 1 us | 0 to 1 us | 0 to 1 us | 21 to 22 us |
| slow | 0 to 100 us | 0 to 100 us | 0 to 100 us | 120 to 121 us |
| late | 0 to 1 us | 5 to 6 us | 10 to 11 us | 31 to 32 us |

The errors are the least and greatest over the microsecond that begins 20 us after the last source has arrived. The DM error is taken against the differential output of the bench's own op at the full supply. The peak supply current includes the 5 uA reference and is taken over the whole transient.

| corner | peak supply, fast (uA) | peak supply, slow (uA) | peak supply, late (uA) | CM minus VCM, all cases (mV) | largest DM error (uV) |
|---|---|---|---|---|---|
| tt | 280.5 | 184.2 | 200.9 | -3.27 to -2.64 | 0.15 |
| ss | 257.0 | 183.7 | 198.4 | -1.61 to 0.76 | 0.08 |
| ff | 281.2 | 185.0 | 206.2 | -4.82 to -4.73 | 0.06 |
| sf | 285.0 | 185.0 | 201.5 | -6.30 to -5.64 | 0.04 |
| fs | 280.3 | 183.5 | 201.5 | 0.13 to 0.81 | 0.07 |
| ss_cold | 276.0 | 183.3 | 210.1 | -0.82 to 1.58 | 0.09 |
| ff_hot_low | 262.1 | 184.7 | 197.7 | -6.96 to -6.87 | 0.07 |
| ss_low_rc | 263.9 | 183.6 | 197.3 | -1.69 to -1.59 | 0.05 |
| ff_high_rc | 278.5 | 184.9 | 207.0 | -4.82 to -2.41 | 0.11 |
| sf_low_cold | 278.1 | 184.5 | 210.1 | -7.06 to -6.38 | 0.05 |
| sf_low_hot | 262.9 | 184.8 | 197.8 | -7.49 to -6.87 | 0.11 |
| sf_high_cold | 276.8 | 185.0 | 208.3 | -5.54 to -4.92 | 0.09 |
| sf_high_hot | 264.7 | 185.0 | 198.6 | -6.26 to -5.63 | 0.01 |
| fs_low_cold | 282.6 | 182.8 | 209.0 | 0.50 to 1.15 | 0.33 |
| fs_low_hot | 255.2 | 183.6 | 198.6 | -0.93 to -0.29 | 0.08 |
| fs_high_cold | 279.6 | 183.3 | 214.0 | 1.30 to 1.99 | 0.07 |
| fs_high_hot | 254.0 | 183.9 | 198.9 | 0.06 to 0.69 | 0.03 |

The cell starts up in every case at every corner and crossing. What remains of the CM error after 20 us is the output CM error of the operating point, which follows the CMS error row, and at tt the slow case ends within 0.05 mV of the op bench's -3.23 mV. The DM error is the ripple of the integration.

The CM error is the slow part of the start-up. One microsecond after the fast ramp the outputs lie 180 to 210 mV above VCM, and the error decays with the time constant of the sense chains and their capacitors, about 3.3 us at tt and 4.2 us at ss_cold. It comes within 20 mV of VCM about 10 us after the ramp at the slowest corners (24.3 mV after 10 us and 14.9 mV after 12 us at ss_cold). The 20 us of settling are about five time constants at ss_cold, and 2.4 mV of the settling remain there. These trajectories are from reruns of the bench's signoff decks with the CM error printed at set times, which are not kept in the repository.

The peak supply current of the fast ramp, 254 to 285 uA, comes 0.10 to 0.18 us after VDD has reached full, while the bias lines and the CM loop settle. The slow ramp has no overshoot, and its peak is the DC supply current at the end of the ramp. In the late case the peak follows the arrival of IBIAS (6.1 to 6.2 us) at -40 C and 27 C, and that of VCM (10.8 to 11.0 us) at 125 C.

The peak was compared once with a second run. On the schematic at tt the bench reads 280.7 uA in the fast case, 184.4 uA in the slow one and 209.8 uA in the late one, against 280.5, 184.2 and 200.9 uA on the extracted layout (0.1%, 0.1% and 4.4% apart). The slow case's 184.2 uA agrees with the op bench's supply current of 184.09 uA. A rerun at tt and ss_cold with a tenth of the bench's TMAX and reltol 1e-4 moved the CM errors by at most 0.03 mV and the peaks by at most 3.4% (210.1 against 203.2 uA in the late case at ss_cold).

## Layout

![fdota layout](fdota_layout.png)

The input pair is a common-centroid array of two rows, ABBA over BAAB, in its own P+ guard ring, and every row of fingers and of resistor segments ends in a dummy at each side. `bin/bidgm guard` finds the ring closed and every dummy in place. The transistors sit at the left, in four tap rings that span x = 0 to 48.8 um and y = 4.0 to 87.5 um. The 38 segments of the sense resistors, 113 um long, sit in their own P+ ring at the right edge, which spans x = 90.8 to 123.7 um (32.8 um, about a quarter of the 124.1 um width), and set the height of 119 um. The eight CM capacitor units sit in two rows above the transistors with a sense capacitor at the end of each row, and the two 16 um MiM units that hold IBIAS sit at the bottom between the transistors and the resistors, where the rest of the space carries the routing. These places were measured on build/gds/fdota.gds of `make layout` with klayout.db (`$PYTHON_EXE`), and `make layout-picture` on that GDS gives the picture above unchanged.

The area row reads signoff's figure fdota.area_um2, the bounding box of the GDS, 124.12 x 119.19 um = 14794 um2 (report.json of the sign-off run, and klayout.db on the same GDS). The LEF outline of 124.01 x 119.0 um = 14757 um2 (SIZE in lef/fdota.lef) holds every layer but the P+ implant, which the GDS carries 0.125 um around the resistor array's tap ring and so 0.11 um past the outline at the right and top and 0.08 um past it at the bottom.

## Sizing tables

![nfet_01v8 at tt](lut_nfet_01v8_tt.png)

![pfet_01v8 at tt](lut_pfet_01v8_tt.png)

These are the lookup tables that `bin/bidgm size fdota` reads (W = 10 um, VDS 0.9 V, VSB 0 V, tt), drawn by `bin/bidgm lut plot`. The input pair runs at L = 0.5 um near 20 S/A, the sources and cascodes at L = 1 and 0.5 um, and the mirrors of IBIAS at L = 2 um. The cascode bias diodes are single 1 um fingers (XMN3 at L = 3 um, XMP2 and XMP3 at L = 1 um), read from tables of their own width that every `bin/bidgm lut build` writes, which are not drawn here.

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
| a0 | 5608.6 (74.977 dB) | dc_gain row |
| gm | 409.4 uS (r_o = 13.70 Mohm) | ugf row at the 2 pF load, with fp2 |
| fp2 | 158.6 MHz | dm_phase_margin row and dm_ugf_mhz of the loop bench |
| cin | 0.2396 pF on each input | dm_ugf_mhz of the loop bench against the ugf row |
| vd_max, vd_min | 1.2632 V, -1.7680 V | vd_max and vd_min of the swing bench. vd_max is the level that the swing bench's preset reaches, not the cell's upper limit. |
| cm_t0 | 8.631 (18.721 dB) | cm_t0_db of the loop bench |
| cm_ugf | 5.744 MHz (w_c / 2 pi = 670 kHz) | cm_ugf_mhz of the loop bench |
| vocm_open | 0.868871 V | vocm_err_mv of the op bench (-3.232 mV) at VCM 0.9 V |
| iq | 179.09 uA | supply_current row less the 5 uA reference of the ac deck |
| ibias | 5 uA | IBIAS of the ac deck |

The two differential poles are solved together. The loop bench's crossing (30.20 MHz) and margin (79.23 deg) fix w2 and the first pole with the inputs on the outputs. The ac bench's crossing (31.94 MHz) then fixes the first pole without them, and the ratio of the two first poles gives cin.

Four parameters are fixed in the generator, because no bench figure sets them:

| parameter | value | reason |
|---|---|---|
| vsoft | 20 mV | knee width of the swing limits |
| gclamp | 10 mS | beyond a limit, 200 uA of drive moves the output about 20 mV further |
| gcm | 1 mS | puts the CM drive's pole with cin near 660 MHz, far above the CM crossing |
| vbias | 0.631 V | IBIAS voltage of the schematic's tt operating point, as in the op bench's nodesets |

### Comparison with the extracted netlist at tt

`make va-check` runs the model in the set-ups of the sign-off benches at tt and compares it with the extracted layout's figures in the same run. The ac and swing decks of benches/ are used as they are. The loop and op decks are benches/va_loop.sp and benches/va_op.sp, because the model has no CMC and CMG pins and no inner nodes. They keep the loop bench's differential probe, take the CM loop gain from the output CM response H to VCM as T = H/(1 - H), and print the op bench's supply current and output CM error. Every row must agree within 10%. The gains are compared as V/V, the output CM as VCM plus its error within 10% of VCM, and the model's output CM error must also lie within the -10 to 10 mV of the cms_error row.

The extracted figures are those of `signoff run signoff/ota.toml` on the tool-drawn layout (values.csv sha256 0564c4240a923dfd...). The model figures are from `make va-check` on that run.

| figure | model | extracted | apart |
|---|---|---|---|
| DC gain, ac bench | 74.977 dB | 74.977 dB | 0.00% as V/V |
| UGF, ac bench | 31.946 MHz | 31.941 MHz | 0.02% |
| DM phase margin, loop bench | 79.218 deg | 79.233 deg | 0.02% |
| DM loop UGF, loop bench | 30.243 MHz | 30.198 MHz | 0.15% |
| CM loop gain | 18.721 dB | 18.721 dB | 0.00% as V/V |
| CM loop UGF | 5.749 MHz | 5.744 MHz | 0.10% |
| output CM minus VCM, op bench | -3.232 mV | -3.232 mV | 0 mV |
| supply current, op bench | 184.09 uA | 184.09 uA | 0.00% |
| CTIA swing, swing bench | 3.088 V | 3.031 V | 1.89% |
| CM phase margin | 96.16 deg | 90.39 deg | not compared |

The CM phase margin is not compared, because a first-order loop with this gain and crossing has 96 deg. The extracted loop has a little more phase lag at its crossing.

The model's swing is 1.9% wide, because its drive current is not bounded. Past the lower limit the input error keeps growing with the integrated charge, so the model's output goes on beyond vd_min until the end of the bench.

### Limits of the model

The model holds at tt and at the nominal 5 uA reference only. It clips a rising differential output at vd_max, below the cell's own upper limit, so its swing matches the cell's only in the swing bench's set-up. It has no noise, offset, mismatch, PSRR, CMRR, slew-rate limit, input common-mode range or temperature dependence, and its supply current and poles do not follow the reference current. The cell's own output capacitance is folded into gm at the benches' 2 pF load, so the UGF at another load scales as though the cell had none. The CM output is stiffer than the circuit's (1 mS through the loop), and a single-ended load on one output is therefore held more firmly than in the circuit.

## Runs

| figure | run |
|---|---|
| specification, typical performance, crossings | `signoff run signoff/ota.toml` on the tool-drawn layout (build/signoff/ota/spec/table.md and values.csv) |
| Bode plot and offset histogram | `make datasheet-figures` (doc/figures.tcl) on the spec folder of that run |
| swing limits at 1.62 V | `make opinfo` at ss and the 1.62 V crossings |
| linear swing | `make swing-ends` at the 17 corners and crossings on the extracted layout (24 min wall on one core), and the same target before its rerun took Gear's method at tt, ss, ff, sf, fs, ss_cold, ff_hot_low and ss_low_rc |
| hand limits of the outputs at tt and ff, hand low end of the input range at tt, ss and fs_low_cold | `make opinfo CORNER=C CELLS=build/xschem/fdota_core.spice` |
| input common-mode range | `make icmr ICMR_JOBS=3` at the 17 corners and crossings on the extracted layout (9 min wall, 23 CPU-min, 23 to 37 op runs per corner), which keeps the points in build/icmr/CORNER/points.txt |
| noise breakdown | `make noise-split CORNER=tt`, `make noise-layout CORNER=tt`, on the cell with the hand cell's bias diodes |
| noise on the schematic | `signoff sim signoff/ota.toml noise --corner tt --schematic` |
| input-referred noise density | `signoff sim signoff/ota.toml noise`, every corner and crossing, extracted layout |
| mismatch at the five corners with seed 7 | `bin/bidgm bench all -corners {tt ss ff sf fs} -mc 40 -seed 7 -jobs 3` (1945 s wall, 4584 s CPU, beside a sign-off run and a CI run on the same 8 cores) |
| gain at 125 C | `make hotgain` |
| layout picture | `make layout-picture` |
| places in the layout, GDS bounding box | klayout.db (`$PYTHON_EXE`) on build/gds/fdota.gds of `make layout` |
| area row and LEF outline | report.json of the sign-off run (fdota.area_um2), SIZE in lef/fdota.lef |
| table plots | `bin/bidgm lut plot nfet_01v8 tt -out doc/lut_nfet_01v8_tt.png`, and the same for pfet_01v8 |
| Verilog-A model and its comparison | `make va` on that run, then `make va-check` |
| extracted layout of `make swing-ends` and `make icmr` | `make layout` from the sources of the sign-off run, whose op bench repeats that run's 184.09 uA and -3.281 mV of CMS error at tt (`signoff sim signoff/ota.toml op --corner tt`) |
| start-up | `signoff sim signoff/ota.toml startup --corner C -j 1` at each of the 17 corners and crossings on the tool-drawn layout, and with `--schematic` at tt (ngspice 8.9 to 13.7 CPU-s per corner, 185 CPU-s over the 17) |
