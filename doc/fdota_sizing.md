# fdota hand sizing

fdota is a fully differential folded cascode with an NMOS input pair, PMOS sources split into a fixed and a CMFB-controlled part, PMOS folding cascodes and NMOS cascodes over NMOS sinks. The output common mode is sensed by two 10 Mohm res_xhigh_po_0p35 resistors, each shunted by a 0.2 pF MiM capacitor, and compared with VCM by an NMOS pair with cascoded PMOS diode loads. The VCM-side diode mirrors into the controlled sources. A low-voltage cascode bias network derives every gate voltage from the 5 uA reference. The netlists are cells/fdota_core.spice and cells/fdota.spice.

We sized the block by hand from the kit's device curves and then checked each step in ngspice. The device numbers below come from `make opinfo CORNER=tt` (and `ss`, `ff`), which prints the operating point of one finger of each device of the schematic once benches/dcop.tcl has judged that point by benches/fdota.judge. The block figures come from `signoff sim signoff/ota.toml BENCH --schematic` on the schematic and from `signoff run signoff/ota.toml` on the extracted layout, as named in each table.

## Currents and supply

| branch | current | devices |
|---|---|---|
| tail | 100 uA | XM0, 20 fingers of nfet W=5 L=2 at 5 uA |
| PMOS source, each side | 50 uA fixed + 15 uA controlled | XM3F/XM4F 10 fingers, XM3C/XM4C 3 fingers, pfet W=5 L=1 |
| output branch, each side | 15 uA | XM5/XM6, XM7/XM8, XM9/XM10, 3 fingers each |
| CMFB | 10 uA | XMC0 2 fingers, pair XMC1/XMC2, diodes XMC3/XMC4 |
| bias | 5 + 5 + 10 uA | VBPC branch, VBNC branch, VBP branch |
| reference | 5 uA | IBIAS, counted in the supply current |

Every current is a whole number of 5 uA unit fingers (nfet W=5 L=2, pfet W=5 L=1) at the density of its reference, so the mirror ratios are exact counts and the bias cascodes hold each unit at the drain voltage of its copy. The VBP branch runs at 10 uA on two fingers, because its diode sets the common part of every PMOS source current (see the sizing attempts). The PMOS sources (130 uA), the CMFB (10 uA), the bias (20 uA) and the reference (5 uA) draw 165 uA, against the limit of 200 uA.

The finger is the unit in the netlist too. Each finger is its own instance, because the kit draws one mismatch sample per instance whatever its m, and a wide device written with m=8 showed 3.9 mV of offset sigma where its area gives 1 mV.

## Input pair from the offset budget

The offset row asks for the mean plus and minus three sigma within 9 mV, so sigma must stay below 3 mV. We aimed at about 1 mV in total and gave the input pair about half of that. With the kit's AVT of 3.36 mV um for the nfet, a pair sigma of 0.53 mV needs W*L = 40 um2 per device, which we drew as 8 fingers of W=10 L=0.5.

At 50 uA this area fixes the current density at 0.62 uA/um, and with it the inversion level.

| corner | gm/ID (S/A) | gm per device (uS) |
|---|---|---|
| tt | 20.7 | 1029 |
| ss | 16.8 | 832 |
| ff | 23.9 | 1194 |

The other offset contributors are referred to the input by their gm ratio to the pair. The fixed PMOS sources (gm3/gm1 = 0.50, 50 um2) add 0.42 mV, the controlled sources (0.15, 15 um2) 0.23 mV and the sinks (0.21, 30 um2) 0.12 mV. The hand estimate is 0.73 mV sigma. The offset bench gives 0.96 mV at tt over 40 samples on the schematic (`signoff sim signoff/ota.toml offset --schematic --samples 40`). The kit's mismatch model is therefore about 30% above the AVT figures we used, and three sigma still stays near 3 mV.

## Unity-gain frequency and load

The 2 pF load sits across the outputs, so each output sees 4 pF to the virtual ground of a differential signal. The common-mode capacitors (0.70 pF), the sense capacitors (0.21 pF) and about 0.15 pF of junctions and wiring make 5.06 pF per side at tt and 5.16 pF at ss, where the MiM capacitance is 11% high.

| corner | gm1 / (2 pi C) | ac bench, schematic |
|---|---|---|
| tt | 32.4 MHz | 30.6 MHz |
| ss | 25.7 MHz | 24.2 MHz |

The limit is 20 MHz. The hand value is 5% high because it leaves out the drain capacitance of the input pair at the folding node. The folding node pole is set by the PMOS cascode (gm5 = 185 uS for 3 fingers) against about 0.15 pF, near 200 MHz, which leaves 85 degrees of differential phase margin.

## DC gain

The sense resistors load the outputs, so the gain is gm1 (Rout || Rsense). The output resistance is the parallel of the PMOS side gm5 ro5 (ro1 || ro3) and the NMOS side gm7 ro7 ro9.

| quantity | tt | ss |
|---|---|---|
| PMOS side | 5.3 Mohm | 4.4 Mohm |
| NMOS side | 55 Mohm | 59 Mohm |
| Rout | 4.8 Mohm | 4.1 Mohm |
| Rsense in ngspice | 10.0 Mohm | 11.5 Mohm (res high) |
| gain by hand | 70.5 dB | 68.0 dB |
| ac bench, schematic | 71.3 dB | 68.2 dB |

Each resistor is 12 series segments of l = 113 um, 10.0 Mohm at nominal sheet resistance.

The body of each segment is a behavioural resistor in the kit's combined model library, and ngspice does not apply its model card (resbody). The same segment reads 833 kohm at 27 C and at 125 C. The card gives tc1 = -1.47e-3 - 5e-7 Rs per K, where Rs is the sheet resistance of the corner in ohm/sq, and tc2 = 2.7e-6 per K squared, referred to its own tnom of 25 C. This makes tc1 -2.47e-3 at the nominal 2000 ohm/sq, -2.62e-3 at res high (2300) and -2.32e-3 at res low (1700). At 125 C the body is therefore 0.765 of its simulated value at res high and 0.795 at res low. The two heads of each segment (about 0.1 kohm each) have their own card, which ngspice applies.

| corner | Rsense in ngspice | Rsense at 125 C | gain by hand | ac bench, unchanged | ac bench, body scaled |
|---|---|---|---|---|---|
| ss (res high) | 11.5 Mohm | 8.8 Mohm | 67.3 dB | 68.17 dB | 67.43 dB |
| ss_low_rc (res low) | 8.5 Mohm | 6.8 Mohm | 66.5 dB | 67.32 dB | 66.56 dB |

The bench figures are from `make hotgain` on the extracted netlist. For each corner it runs `signoff sim signoff/ota.toml ac --corner C` and reruns the deck and netlist that this leaves (benches/hotgain.tcl), once unchanged and once with every segment shortened so that its body takes the factor. The body is linear in l - 0.0592 um, so its resistance is scaled exactly. The segment capacitance shrinks with it, which moves only the high-frequency figures of the shortened run. The unchanged rerun reads the same gain as signoff. Each rerun's operating point is judged by the judge file and supply that the sign-off run names in its dcop.txt (benches/rerun.tcl), and a rerun whose point does not hold gives no figure. The temperature coefficient costs 0.74 dB at ss and 0.76 dB at ss_low_rc, which leaves 6.6 dB above the 60 dB limit. `make check` holds the scaled figures within 1 dB of the hand values (checks hot_gain_ss and hot_gain_low_rc of `bidgm crosscheck`).

The earlier hand estimate in this note took tc1 = -2.47e-3 at every corner and left out tc2, a factor of 0.76, which gave 8.7 Mohm and 67.3 dB at ss and 6.4 Mohm and 66.4 dB at ss_low_rc.

## Common-mode loop

The CMFB pair (XMC1/XMC2, nfet W=4 L=1 at 5 uA) has gm_cmfb = 79 uS at tt. A change of CMS moves half of that current in the VCM-side diode, which is mirrored three times (Ictrl/Idiode = 15/5) into each controlled source. The loop gain crosses unity at

f_cm = (Ictrl/Idiode) (gm_cmfb/2) alpha / (2 pi Cout)

where alpha = 2 Cs / (2 Cs + C_CMS) is the divider of the sense capacitors against the CMFB gate and resistor ends, 0.412 / 0.436 = 0.945 on the schematic. Cout is 0.87 pF per output: 0.70 pF of MiM, 0.07 pF of input gate in unity-gain feedback, 0.07 pF of tail node seen through the input pair, and 0.03 pF of drains, resistor ends and sense coupling. This gives 20.4 MHz. The CMFB diode node (gm 51 uS against 0.19 pF) has its pole at 43 MHz, which brings the hand value to 18.7 MHz for the schematic.

The extracted layout adds wiring capacitance, which we took net by net from the extracted netlist of `signoff run`: 96 fF on each output, 57 fF on CMS (mostly the sense resistor array) and 29 fF on CMC and CMG. With these, alpha falls to 0.84, Cout rises to 0.97 pF and the mirror pole moves to 38 MHz, so the hand value for the layout is 15.0 MHz at tt (spec/fdota_hand.txt).

The loop bench measures 12.8 MHz at tt on the extracted layout (`make check`), 14.5% below the hand value, inside the 15% of the check `cm_ugf_hand`. The margin is thin. On the schematic the bench reads 15.6 MHz, 17% below its own hand value of 18.7 MHz, and both gaps have the same cause. The input common mode follows the outputs in unity-gain feedback, and the tail drain couples it into IBIAS, which moves the tail and sink currents together. The cmload bench injects a common-mode current at the outputs at 15 MHz and reads 0.92 pF per output with the feedback and 0.73 pF with the inputs held (`signoff sim signoff/ota.toml cmload --corner tt --schematic`). Our tally finds 0.14 pF of that 0.19 pF difference. Two MiM capacitors of 0.52 pF each (XCB1, XCB2) hold IBIAS above a few MHz to reduce the coupling.

The common-mode phase margin is 73 degrees or more at every corner and crossing on the schematic, and the loop crosses unity between 11.8 and 19.8 MHz.

The static common-mode error is the correction current divided by (Ictrl/Idiode) gm_cmfb/2, about 8.5 mV per uA at tt. The op bench reads the controlled current from a replica of XM3C outside the cell, with its gate on the CMG line and its drain held at the folding node. It reads 14.75 uA at tt on the schematic, where the three XM3C fingers carry 3 x 4.915 = 14.75 uA (`make opinfo`). Every mirror is held at the drain voltage of its copy, so the controlled current stays between 14.2 and 15.3 uA over all corners and crossings (schematic), and the op bench reads CMS minus VCM between -3.4 and +1.5 mV (limit 10 mV, our own row). Mismatch needs more. The common parts of the mirror errors (the VBP and IBIAS diodes, the tail and the sinks) give about 1.1 uA of sigma in the correction, which the 15 uA controlled source covers many times over in both directions. The output common mode of the 40 offset samples stays within 26 mV of VCM (limit 50 mV in every sample, our own row).

## Headroom at 1.62 V

At ss, 1.62 V and 125 C (`make opinfo CORNER=ss`) the output stacks are:

| device | VDS | VDSAT |
|---|---|---|
| XM3F source | 0.33 V | 0.20 V |
| XM5 cascode | 0.39 V | 0.17 V |
| XM7 cascode | 0.58 V | 0.13 V |
| XM9 sink | 0.32 V | 0.16 V |
| XM0 tail | 0.27 V | 0.16 V |

The outputs stay in saturation from about 0.45 V (sink VDS plus cascode VDSAT) to about 1.25 V (VDD less the PMOS VDS and cascode VDSAT), a differential swing near 1.6 V. The saturation voltages add up to 0.66 V, above the 0.6 V budget for the 2 V CTIA swing (a stretch row, which the swing bench meets because it counts the outputs driven into saturation). The tail keeps 0.11 V above its VDSAT with the input common mode at 0.9 V.

## Output noise

The noise bench reads 73.3 uV at tt on the schematic (`signoff sim signoff/ota.toml noise --corner tt --schematic`) and 74.1 uV on the extracted layout (`signoff sim signoff/ota.toml noise --corner tt`), against the stretch limit of 100 uV. The layout adds 118 uV^2 of noise power, 2% of the total.

Our first estimate referred the thermal noise of the pair, the PMOS sources and the sinks to the input by 1/gm1 with gamma = 1, and integrated it over the single-pole noise bandwidth gm1 / (4 C). This gives 2kT (1 + nf) / C = 55 uV with nf = (gm3F + gm3C + gm9) / gm1 = 0.86 and C = 5.06 pF per output, and leaves out 44% of the power. The split bench (benches/noise_split.sp) runs the same set-up with ngspice's noise summary and adds up the integrated contribution of every device by group. It runs on the schematic only, because the extracted netlist renumbers the devices. Three corrections bring the hand value to the simulated one.

- Gamma comes from the kit's thermal noise model (BSIM4 tnoiMod = 1). With gds neglected its drain noise is 4kT (rnoia^2 - rnoib^2) (gm + gmbs)^2 Vdseff / ID, so with VDSAT for Vdseff, gamma = (rnoia^2 - rnoib^2) (1 + gmbs/gm)^2 (gm/ID) VDSAT. The model cards give rnoia = 0.94 and rnoib = 0.26 for the nfet, and 0.69 and 0.34 for the pfet. The figures of `make opinfo CORNER=tt` give gamma = 1.50 for the pair, 1.00 for the PMOS sources and 2.26 for the sinks, whose VDSAT of 0.126 V is twice that of the pair.
- A current that enters a folding node divides between the cascode (gm5 + gmbs5 = 225 uS for three fingers) and the 19.2 uS of output conductance of the pair and the sources on that node, so a fraction k = 0.921 reaches the output. The loop transconductance is k gm1 and the noise bandwidth k gm1 / (4 C) = 46.9 MHz. The noise of the pair and of the sources is divided like the signal and is referred by 1/gm1, while the sinks inject at the output and are referred by 1/(k gm1).
- Flicker noise is 24% of the power. The nfet's flicker exponent is 0.84, so its density falls more slowly than 1/f, and most of its integral up to the closed-loop pole at k gm1 / (2 pi C) = 29.8 MHz lies at high frequencies. For this reason the noise deck swept from 10 kHz instead of 1 Hz still read 71 uV. The kit's flicker model needs the mobility and the inversion charge, which opinfo does not print, so we take the flicker densities at 1 kHz from the split bench (194 nV/sqrt(Hz) for the pair, 38.9 for the fixed sources and 49.0 for the sinks) and integrate them by hand. Referred to 1 Hz, an nfet density is multiplied by the integral of f^-0.84 / (1 + (f/fp)^2) from 1 Hz, which is 92.9 with fp = 29.8 MHz, and a pfet density (exponent 1) by ln(fp / 1 Hz) = 17.2.

With 2kT/C = 1638 uV^2 at 27 C, a group on the folding nodes contributes (2kT/C) k gamma gm / gm1, where gm is that of one side, and the sinks contribute (2kT/C) gamma gm9 / (k gm1). The thermal part is 4094 uV^2 by hand, 2.50 times 2kT/C where the first estimate had 1.86 times. The controlled sources have the fingers and bias of the fixed ones, so their flicker is three tenths of the fixed sources' figure.

The simulated figures below come from `make noise-split`, which runs `signoff sim signoff/ota.toml noise_split --corner tt --schematic`. The hand figures use `make opinfo CORNER=tt` and the flicker densities named above.

| group | instances | simulated (uV^2) | of it flicker | simulated (uV) | hand (uV^2) | of it flicker | hand (uV) |
|---|---|---|---|---|---|---|---|
| input pair | XM1, XM2 | 3422 | 1166 | 58.5 | 3425 | 1158 | 58.5 |
| fixed PMOS sources | XM3F, XM4F | 787 | 26.0 | 28.0 | 786 | 26.0 | 28.0 |
| controlled PMOS sources | XM3C, XM4C | 233 | 7.7 | 15.3 | 233 | 7.8 | 15.3 |
| sinks | XM9, XM10 | 880 | 74.5 | 29.7 | 915 | 73.9 | 30.2 |
| PMOS cascodes | XM5, XM6 | 11.7 | 0.2 | 3.4 | left out | | |
| NMOS cascodes | XM7, XM8 | 33.0 | 0.5 | 5.7 | left out | | |
| tail | XM0 | below 1e-9 | | | 0 | | |
| bias network | XMB to XMP4 | below 1e-9 | | | 0 | | |
| CMFB amplifier | XMC1 to XMC4C | below 1e-10 | | | 0 | | |
| sense resistors | XRSP, XRSN | 0.0003 | | | 0.17 | | |
| total | | 5367 | 1275 | 73.3 | 5359 | 1266 | 73.2 |

The hand total is 0.2% below the simulated one, and the simulated total equals the noise bench on the schematic. The sinks come out 4% high by hand. Their VDS of 0.26 V is only twice VDSAT, so the model's Vdseff is below the VDSAT that we used. The cascodes are left out of the hand figures, because their noise reaches the output only through the capacitance on their source nodes. The tail, the bias network and the CMFB amplifier act on both outputs alike and cancel in the differential output of the schematic. The body of the xhigh_po resistor is a behavioural resistor, which ngspice gives no noise, so the simulated row holds only the resistor heads. In silicon the two 10 Mohm bodies add 2kT / (R k gm1 C) = 0.17 uV^2, which is negligible. Note that the flicker part, a quarter of the power, rests on the kit's flicker densities as simulated at 1 kHz, and only their integration over frequency is done by hand.

## Sizing attempts

1. Fingers written as one instance with m. The offset bench gave 3.9 mV sigma because the kit's mismatch does not scale with m. Fingers became separate instances (0.96 mV).
2. A single-finger VBP diode and a CMFB pair of W=4 L=2. The output common mode of the offset samples spread with 16 mV sigma (42 mV worst), close to the 50 mV row. The VBP branch went to two fingers at 10 uA and the pair to W=8 L=2 (10 mV sigma, 25 mV worst), then to W=4 L=1 with larger sense capacitors for a better divider (26 mV worst).
3. The common-mode loop crossed unity well below the hand value, which led us to the tail-to-IBIAS coupling. Two 0.52 pF MiM capacitors now hold IBIAS.

## Sizing by the tool

`bin/bidgm size fdota -spec spec/ctia_ota.tcl -out build/ota.par` sizes the same topology from the lookup tables in seven steps and writes build/ota_equations.md with every equation and its numbers, and the netlists build/fdota_core.spice and build/fdota.spice (`make size`). Sign-off now judges the layout that `bin/bidgm layout` draws from this sizing (Layout, below), and the hand layout is retired. The tool keeps the tables' finger width of 10 um and changes only finger counts, so every mirror unit of 5 uA runs at half the density of the hand cell's 5 um fingers.

| device | hand | tool |
|---|---|---|
| input pair XM1, XM2 | 8 x W=10 L=0.5, 50 uA | 8 x W=10 L=0.5, 60 uA |
| tail XM0 | 20 x W=5 L=2 | 24 x W=10 L=2 |
| fixed sources XM3F, XM4F | 10 x W=5 L=1 | 13 x W=10 L=1 |
| controlled sources XM3C, XM4C | 3 x W=5 L=1 | 2 x W=10 L=1 |
| PMOS cascodes XM5, XM6 | 3 x W=4 L=0.5 | 3 x W=10 L=0.5 |
| NMOS cascodes XM7, XM8 | 3 x W=4 L=1 | 1 x W=10 L=1 |
| sinks XM9, XM10 | 3 x W=5 L=2 | 3 x W=10 L=2 |
| CMFB pair XMC1, XMC2 | 1 x W=4 L=1 | 1 x W=10 L=1 |
| sense resistors | 12 segments, 10.0 Mohm | 18 segments, 15.0 Mohm |
| CM capacitors per output | 4 x 9.2 x 9.2 um, 0.70 pF | 4 x 11.7 x 11.7 um, 1.13 pF |
| supply current | 165 uA | 185 uA |

Three choices differ from the hand sizing. A 10 um finger of the CMFB pair cannot be brought below about 15 S/A at 5 uA, so its gm is 100 uS against the hand cell's 79 uS. The tool therefore sets the CM loop with a mirror ratio of 2 (10 uA controlled) and 1.13 pF of CM capacitance for at most 15 MHz by the first-order formula, which puts 5.5 pF on each output. The larger load then needs 60 uA in each input device for 24 MHz at ss. The sense resistors are held at twice Rout, where the hand cell had about 2.1 times, which gives 18 segments. The cascode bias diodes XMP2, XMP3 and XMN3 need more gate drive at 5 uA than a 10 um finger gives, so they are sized from tables of 1 um fingers (below).

### Cascode bias

The gates of the cascodes set the output range. The sink sits at VDS9 = VBNC - VGS7 and the source at VSD3 = VSG2 - VSG5, where VBNC is the VGS of the diode XMN3 and VSG2 that of the diode XMP2, each at the 5 uA reference (XMP3 repeats XMP2 and feeds XMN3). The hand cell's diodes (W = 1 um, L = 4 um and 1.5 um) held the sinks 0.19 V and the sources 0.24 V above their VDSAT at ss, which left each output only 0.66 V of range there (swing and noise of the tool-sized cell, below).

A 1 um finger does not carry a tenth of a 10 um one's current, so `bin/bidgm lut build` also writes tables of 1 um fingers at L = 1, 2, 3 and 4 um. At tt and L = 1 um the narrow nfet carries 11 to 15% less per um than the wide one at VGS 0.6 to 1.2 V, and the narrow pfet 1.8 to 9.6 times more. Two points of each narrow table read within 2% of a single-device ngspice run at tt and ss (tests/lut.test).

Step 4 now tries every narrow length with one or two fingers for each diode. It reads the diode's VGS at VDS = VGS, then the cascode's VGS with its body at the VDS found (a few passes) and the outputs at VCM = 0.9 V. It keeps the diode that holds the sink or source at least 0.05 V above 2 / (gm/ID) at every corner, with the least excess at its worst corner. This gives XMN3 one finger of L = 3 um and XMP2 and XMP3 one finger of L = 1 um. The excess is 0.070 to 0.112 V for the sinks and 0.065 to 0.108 V for the sources, least at ff and most at ss, because the diodes' VGS rises with temperature at their high current density while the cascodes' falls. build/ota_equations.md holds the table of every candidate. Step 7 now reads the output resistance at the VSD and VDS that the bias sets at each corner instead of the spec's fixed points.

`make predict` compares the source VSD and the sink VDS with ngspice as two more figures per corner. At ss the sizing predicts 0.295 and 0.254 V, ngspice reads 0.297 and 0.253 V, and every corner lies within 4.6%.

`make predict` first reads gm/ID, gm/gds and fT of each device type from the tables at one grid point and compares them with a single-device ngspice run at every corner. gm/ID and gm/gds come from its operating point, and fT from its gm and the gate capacitance of an AC gate current (section on the gate capacitance, below). In the run with the overlap in the tables the 20 reads of gm/ID and gm/gds lie within 0.01%, the nfet's fT 0.23 to 0.32% below ngspice and the pfet's within 0.04%. It then runs ngspice on build/fdota.spice at every corner in the op and ac set-up of the benches and compares every prediction of the .par (the gm of 30 device groups, the gain as a ratio, the unity-gain frequency, the supply current, the source VSD and the sink VDS per corner, 205 comparisons with the forward reads), with 15% allowed.

| corner | gm1 predicted / ngspice (uS) | gain (dB) | UGF (MHz) | supply (uA) | VSD3 / VDS9 predicted (V) | VSD3 / VDS9 ngspice (V) |
|---|---|---|---|---|---|---|
| tt | 1219 / 1208 | 74.60 / 75.00 | 32.5 / 33.4 | 185 / 184.1 | 0.237 / 0.206 | 0.242 / 0.210 |
| ss | 991 / 981 | 72.37 / 72.49 | 25.7 / 26.3 | 185 / 183.6 | 0.295 / 0.254 | 0.297 / 0.253 |
| ff | 1409 / 1397 | 74.86 / 75.52 | 38.6 / 39.7 | 185 / 184.8 | 0.194 / 0.169 | 0.202 / 0.176 |
| sf | 1219 / 1216 | 74.66 / 75.03 | 32.5 / 33.7 | 185 / 184.8 | 0.240 / 0.201 | 0.244 / 0.204 |
| fs | 1219 / 1200 | 74.54 / 74.96 | 32.5 / 33.2 | 185 / 183.4 | 0.235 / 0.211 | 0.241 / 0.215 |

The tables now step VSB by 0.15 V (0.165 V for the pfet switch table), where they stepped it by 0.3 V (0.33 V). The finer step brought three listed misses of tests/lut.test (fT at VSB 0.15 and 0.43 V, 2.2 to 3.5% low) within 0.7% and left every size of build/ota.par as it was. Every device gm lies within 5.0% of ngspice (the diodes within 2.6%) and every gain within 7.3% as a ratio. The unity-gain frequency is 2 to 3.5% low, about what the 0.15 pF of wiring and junctions in the load budget (2.7% of 5.49 pF) accounts for on a schematic without layout. These figures are from the schematic without layout; the hand cell measured 71.3 dB, 30.6 MHz and 164 uA at tt on its schematic (`signoff sim ... --schematic`). With the sources and sinks closer to their VDSAT the gain is 1.2 dB lower at tt and 0.1 dB lower at ss than with the hand cell's diodes (76.22 and 72.60 dB in the earlier run).

### Gate capacitance in the tables

ngspice reports the intrinsic gate capacitance of a BSIM4 instance as cgg and its overlap to source, drain and body apart, as cgso, cgdo and cgbo. `bin/bidgm lut build` adds the three to cgg, so fT = gm / (2 pi cgg) and cgg_w of the tables include the overlap. At tt it is 0.49 fF per um of nfet width at every bias and 0.14 to 0.15 fF/um for the pfet, whose overlap varies a little with bias. Without it the tables read fT high, as `bin/bidgm lut lookup` of the earlier and the new tables shows at tt, VDS 0.9 V, VSB 0 and gm/ID 10 to 20 S/A.

| device | L = 0.5 um | L = 1 um | L = 2 um |
|---|---|---|---|
| nfet | 18 to 21% | 9 to 10% | 4.5 to 5% |
| pfet | 6 to 12% | 3 to 6% | 1.5 to 3% |

We compared the sum with the gate current of a 1 V AC source at 1 MHz on the gate, the drain, source and body held at their DC bias, C = -Im(Ig) / (2 pi f). This was a one-off ngspice run that is not kept, with both devices at L = 0.15, 0.5, 1, 2 and 4 um (W = 10 um) and at L = 0.5, 1 and 4 um (W = 1 um), over 40 bias points (VGS 0.2 to 1.8 V, VDS 0.05 to 1.8 V, VSB 0 and 0.6 V). With the kit's source and drain resistance taken out (nrd = nrs = 0) the two agreed within 0.001% everywhere at tt. With the resistance in place the AC figure is lower at high current, because part of the gate signal drops across the source resistance. At tt it is lower by up to 1.5% for the nfet and 3.9% for the pfet at L = 0.15 um, both at VGS = VDS = 1.8 V (3.4% at ss and 4.3% at ff). The same resistance lowers the terminal gm, which the tables leave out as well, so the tables keep the intrinsic gm and cgg with the overlap.

tests/lut.test repeats the comparison at tt on four grid points, VDS 0.6 V and VSB 0.15 V in magnitudes, with 3% allowed. The figures are from the deck and the table reads of that test.

| device | L (um) | VGS (V) | table cgg (fF) | AC (fF) | table against AC | op cgg alone against AC |
|---|---|---|---|---|---|---|
| nfet | 0.5 | 0.8 | 31.32 | 31.20 | +0.37% | -15.4% |
| nfet | 1 | 0.8 | 58.87 | 58.73 | +0.24% | -8.2% |
| pfet | 0.5 | 1.0 | 21.52 | 21.51 | +0.05% | -6.8% |
| pfet | 1 | 1.0 | 38.19 | 38.18 | +0.01% | -3.9% |

The op's cgg alone fails at all four points. The forward reads of `make predict` take fT from the same AC gate current, so a table without the overlap fails there too, with the nfet's fT 8.6% high at tt (tests/predict.test). The sizing reads no fT or cgg. build/ota.par, build/ota_equations.md and every block prediction of `make predict` came out as they were with the earlier tables.

### Gain prediction at ff

Step 7 first predicted the gain as gm1 (Rout || Rs) with Rout from step 5, every gm/gds read at the spec's fixed bias points. This gave 74.94 dB at tt, 73.13 dB at ss and 75.53 dB at ff, against 76.22, 72.60 and 77.30 dB in ngspice. The ff gain was 18.4% low as a ratio and stood as the listed row bidgm:predict:ff/gain_db.

We broke the ff difference down with `make opinfo CORNER=ff CELLS=build/fdota_core.spice`, which reads the operating point of the sized netlist in the kit's hsa mode. The figures below are per device group (one finger times the finger count). The opinfo run keeps the passives nominal, so Rsense is taken at res low (12.75 Mohm) as in the deck of `make predict`. With them, k gm1 (Rout || Rsense) and the Rout terms of the section on the DC gain at 125 C give 77.31 dB against the ac bench's 77.30 dB, so the formula holds and the difference lies in the figures that step 7 fed it.

| device | figure | step 7 at ff | ngspice at ff |
|---|---|---|---|
| XM1 (8 fingers) | VDS, VSB | 1.0 V, 0.3 V | 1.500 V, 0.208 V |
| | gm, gds | 1409 uS, 10.92 uS | 1390 uS, 9.65 uS |
| XM3F and XM3C (15 fingers) | VSD | 0.35 V | 0.272 V |
| | gds | 5.79 uS | 8.14 uS |
| XM5 (3 fingers) | VSD, VBS | 0.5 V, 0 V | 0.805 V, 0.272 V |
| | gm, gds, gmbs | 277.0 uS, 2.36 uS, not taken | 281.8 uS, 1.76 uS, 60.9 uS |
| XM7 (1 finger) | VDS, VSB | 0.55 V, 0.3 V | 0.689 V, 0.213 V |
| | gm, gds, gmbs | 271.9 uS, 1.68 uS, not taken | 269.6 uS, 1.51 uS, 56.5 uS |
| XM9 (3 fingers) | VDS, gds | 0.3 V, 2.42 uS | 0.213 V, 3.40 uS |
| output | PMOS side, NMOS side | 7.02 Mohm, 66.9 Mohm | 11.59 Mohm, 64.7 Mohm |
| | Rout, Rsense | 6.35 Mohm, 12.75 Mohm | 9.83 Mohm, 12.75 Mohm |
| | k | not taken (1) | 0.951 |

Replacing the step 7 figures by those of ngspice one at a time, in the order of the table below, moves the gain as follows. The steps depend somewhat on the order.

| figure replaced | gain (dB) | against the ac bench | step |
|---|---|---|---|
| none (step 7) | 75.53 | -18.4% | |
| gm1 | 75.41 | -19.5% | -1.4% |
| fold fraction k | 74.97 | -23.5% | -4.9% |
| gm5 and gds5 | 76.51 | -8.7% | +19.3% |
| gmbs5 | 77.36 | +0.8% | +10.3% |
| ro5 in series with the cascode | 77.58 | +3.3% | +2.5% |
| gds1 | 77.88 | +6.9% | +3.5% |
| gds3 | 77.33 | +0.4% | -6.1% |
| NMOS side | 77.31 | +0.1% | -0.3% |

The 18.4% is therefore the PMOS side of Rout. XM5 sits at 0.81 V instead of 0.5 V, because the folding node follows the 1.98 V supply while the output stays at 0.9 V, and its gds is 26% below the table's at 0.5 V (+19.3%). The body effect of XM5, at a VBS of 0.27 V, adds a fifth to its gm (+10.3%). The pair's gds at 1.5 V (+3.5%) and ro5 in series (+2.5%) add to this. The missing fold fraction (-4.9%) and the sources' gds at 0.27 V instead of 0.35 V (-6.1%) pull the other way. gm1 and the NMOS side matter little.

Two attempts were made at the model. Each changed step 7 only and kept the sizes of steps 1 to 6.

1. The drain voltage of the input pair and the PMOS cascodes followed the supply of each corner. This brought ff to 10.9% but put ss at 20.4% (`make predict`), and was reverted. It left out the body effect and the fold fraction, which the breakdown shows to be worth about +10% and -5% at ff.
2. Step 7 reads the pair and the cascodes at bias points worked out per corner from the tables, and takes the cascodes' body effect and the fold fraction. The folding nodes sit 0.35 V (the spec's source VSD) below VDD and the inputs and outputs at 0.9 V. The tail is one VGS1 below the inputs, found from the tables in a few passes, because VGS1 depends on the tail through the body. XM5 then sits at VSD = VDD - 1.25 V with VBS = 0.35 V, XM7 at VDS = 0.6 V with VSB = 0.3 V (the spec's sink VDS). gmbs is read from the tables' VSB steps at the device's VGS. Rout and k follow the formulas of the section on the DC gain at 125 C. `make predict` then reads 76.36 / 76.22 dB at tt (+1.63%), 72.77 / 72.60 dB at ss (+1.96%), 77.97 / 77.30 dB at ff (+8.06%), 76.37 / 76.22 dB at sf (+1.73%) and 76.36 / 76.21 dB at fs (+1.71%). The other 175 comparisons did not change. The devices part of build/ota.par is identical to the one before the change (a diff after `make size`). This attempt is kept. The gm rows of the .par and the unity-gain frequency still read the spec's fixed points.

What remained at ff came from the source VSD and the sink VDS. They were set by the hand cell's bias diodes, which were outside the tables, so step 7 kept the spec's 0.35 V and 0.3 V where ngspice had 0.27 V and 0.21 V. This put the PMOS side at 12.9 Mohm and the NMOS side at 85.7 Mohm (ngspice 11.6 and 64.7 Mohm). With every gain within 15%, the listed row bidgm:predict:ff/gain_db left the pending list.

Since the cascode bias is sized (above), step 7 reads the sources and sinks at the VSD and VDS that the bias sets at each corner. The new bias moves them closer to VDSAT, and the gains now read 1.41 to 7.26% low as a ratio (74.86 against 75.52 dB at ff).

## Layout

`bin/bidgm layout ota -style centroid` draws the tool-sized cell (`make layout`). It writes build/layout/fdota.tcl with the finger counts and lengths of build/ota.par and the nets of cells/fdota_core.spice, and runs the floorplan of layout/centroid.tcl in Magic with the kit's device generators, one run per cell. The picture below is `fdota` from that run, drawn by layout/picture.py with KLayout in batch.

![fdota, centroid layout](fdota_layout.png)

- The transistors sit in three tiers. The NMOS mirrors of IBIAS (tail, sinks and bias legs) are at the bottom, the input pair and the NMOS cascodes with the CMFB pair in the middle, and the PMOS sources, cascodes and CMFB loads in an n-well on top. Each group of rows has its own tap ring.
- The input pair is two rows of eight fingers, ABBA over BAAB in units of two fingers about a shared drain, inside its own P+ ring.
- Every other matched pair (sinks, fixed and controlled sources, both cascodes, the CMFB pair and its loads) is interleaved in the same ABBA order along its row. A pair with an odd finger count puts one finger of each side at opposite ends, drain outward.
- Every row of fingers ends in a dummy at each side, of the size of the finger next to it, with gate, source and drain on the rail. A dummy beside a finger whose outer strip is not the rail gets its own diffusion 0.3 um away.
- The sense resistors are 38 segments of res_xhigh_po_0p35 (L = 113 um) side by side, the two chains of 18 with a dummy segment at each end tied to the ring.
- The CM capacitors are eight MiM units of 11.7 um in two rows, OUTN OUTP OUTP OUTN over OUTP OUTN OUTN OUTP, on one metal3 bottom plate at VSS. The sense capacitors sit at opposite ends of the two rows.
- Each net with more than one track gets a metal3 column, and the columns of INP and INN, FN and FP, and XP and XN run side by side.

The LEF outline of the cell is 124.01 x 119.0 um (14757 um2), and the tall resistor array sets its height. Sign-off's area figure, 14794 um2 against the 20000 um2 of the area row, is the bounding box of the GDS (124.12 x 119.19 um), which also holds the P+ implant that reaches 0.125 um beyond the resistor array's tap ring. Magic's full rules find no error in either cell, sign-off's DRC, LVS (127 transistors with 22 dummies) and LEF checks pass, and Magic's antenna rules find no violation (`bin/bidgm antenna` on both cells). The area figure is from `signoff run signoff/ota.toml`, and the two boxes were measured on build/gds/fdota.gds with klayout.db.

`bin/bidgm guard` (KLayout Python) finds five tap rings, ten rows of fingers with 22 dummies and one resistor row with two, and the input pair's 16 fingers with their four dummies inside a closed P+ ring. The same counts follow from build/ota.par and the floorplan: the pair's 8 + 8 fingers in two rows, eleven rows as the floorplan builds them (sinks 2, input pair 2, NMOS cascodes and CMFB pair 3, PMOS 4), of which the PMOS source row and the PMOS cascode row beside it count as one, because they share a width and no tap separates them, which gives 10 rows and 2 x 11 dummies, and one row of 2 x 18 + 2 resistor segments.

## Results

The tool-drawn layout passes DRC, LVS, LEF and extraction with wire resistance and capacitance for both cells, and `signoff run signoff/ota.toml` ends in SIGNOFF PASS, with both layout faults caught. The figures below are from that run. The sign-off run draws 40 mismatch samples for the offset at tt and, through the own rows offset_corners and offset_output_cm_corners, at ss, ff, sf and fs.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| DC gain (dB) | at least 60 | 74.98 | 72.48 | 75.49 | 75.00 | 74.94 |
| unity-gain frequency (MHz) | at least 20 | 31.94 | 25.17 | 37.93 | 32.14 | 31.71 |
| DM phase margin (deg) | at least 60 | 79.23 | 80.00 | 79.00 | 79.13 | 79.36 |
| CM phase margin (deg) | at least 45 | 90.39 | 91.56 | 90.39 | 88.74 | 92.81 |
| offset, mean - 3 sigma (mV) | within 9 | -3.22 | -3.19 | -3.21 | -3.16 | -3.19 |
| supply current (uA) | at most 200 | 184.09 | 183.52 | 184.72 | 184.75 | 183.30 |
| CMS minus VCM (mV, own row) | within 10 | -3.28 | -1.73 | -4.87 | -6.33 | 0.10 |

The run is that of the sized cascode bias (values.csv sha256 9d30d1ff). The run after the rej bench moved to dcop.tcl (0564c424) gave the same figures except in CMRR and PSRR samples away from the worst. The offset spread is centred, and mean + 3 sigma is 3.30 mV at tt. Over the twelve crossings the worst figures are 71.67 dB of gain (ff_hot_low), 25.94 MHz (fs_low_hot), 78.88 degrees of DM margin (sf_low_cold), 89.01 degrees of CM margin (sf_high_cold), 184.94 uA (sf_high_hot) and -7.54 mV of CMS error (sf_low_hot). The stretch rows read 64.7 to 85.4 uV of output noise, 2.68 V of swing or more (ss_low_rc), CMRR of 68.4 dB and PSRR of 93.8 dB in the worst of 40 samples at tt, and an area of 14794 um2.

The output common mode of the 200 offset samples lies between -27.2 and +23.1 mV of VCM, against the 50 mV of the own rows. With the hand cell's bias diodes the same samples reached +49.8 mV (sample 37 at fs). The tool-sized CM loop has a low-frequency gain of only 18.7 dB at tt (hand values of the tool-sized cell, common-mode loop), so mismatch in the CMFB pair and the mirrors reaches the output common mode with little reduction. The CMS error moved the other way, from 4.85 mV to -7.54 mV at worst.

At 125 C the temperature coefficient of the sense resistors lowers the DC gain to 71.80 dB at ss and 70.99 dB at ss_low_rc (`make hotgain`), within 0.02 dB of the hand values. `make check` compares the loop probe with the ac bench at tt (79.23 against 78.45 degrees, 31.94 against 30.20 MHz) and the CM unity-gain frequency with its hand value (5.74 against 6.22 MHz, 7.7% apart).

### DC operating point on the extracted cell

On the RC-extracted tool-drawn cell, the operating point of the op and offset benches went wrong in 7 of 217 runs of the first sign-off run on it. Five runs were voided for an ngspice error from the xhigh_po body expression ("out of range for ^"). Two offset samples settled on a false solution with the resistor chain at up to 13.6 kV and the outputs at -0.91 V and 2.50 V (-3.4 V of offset). The kit's body resistance falls with the voltage across a segment and turns negative near 800 V, so Newton and gmin stepping can cross into that region from a bad iterate, and a chain of negative segments then holds a solution. We reran the decks of that run with other aids, outside the repository. Source stepping first failed in 20 of the first 29 decks, all at ff. Gmin stepping from nodesets on the inner nets failed in 4 of 136, Newton from those nodesets in 8 of 217, and anchors of 100 and 10 Mohm from the outputs to VCM in 5 of 171 and 3 of 217. KLU failed in 3 of 217, one of them a solution that was wrong without any error. A larger gmin and a larger pivot threshold (pivrel) were tried on the failing decks only and failed on some of them. A transient operating point (optran) had not settled the output common mode after 10 us, and a sweep of the supply from zero failed at low supply and took 285 s a run.

The op and offset benches therefore run as command benches through benches/dcop.tcl. It runs Newton from nodesets on the inner nets (the schematic's tt operating point) first, then gmin stepping, then source stepping, and takes the first run whose log holds no error and whose node voltages all lie within 0.5 V of the rails. In the first sign-off run with dcop.tcl, 210 of the 217 runs took Newton (11 iterations, about 2 s instead of 15 s with gmin stepping), and 7 offset samples at ff had an error under Newton and took gmin stepping. In the run of the sized cascode bias, 209 took Newton and 8 offset samples (7 at ff, 1 at ss) took gmin stepping. A later sign-off run with the rej bench on dcop.tcl, whose values.csv is that of the datasheet (0564c424), gave the same count, and all 40 of its rej samples took Newton with every ac run within 10 mV of the judged op. On the voided runs of the first sign-off run, every method that ended cleanly gave the same offset to within 3 uV.

Every bench now runs through benches/dcop.tcl, and its judgement was tightened from "no node beyond 0.5 V of the rails" to the rules of benches/fdota.judge (README, Sign-off): every node within 50 mV of the rails, CMS and the output common mode within 50 mV of VCM, CMS within 2 mV of the outputs' mean, and every transistor of the signal path, CMFB amplifier and bias branches at or past its VDSAT. The ac, loop, noise and swing benches had no check of their DC point before. Each ac or noise analysis after the op must leave every transistor's terminal voltages within 10 mV of the judged op, and the swing bench's tran must start there. In the first full `signoff run signoff/ota.toml` under these rules (on the cell of this note, the lookup tables before the overlap capacitance, which moved no size), 325 runs were judged: 317 took Newton, and 8 offset samples (7 at ff, 1 at ss) had an xhigh_po error under Newton and took gmin stepping. None needed source stepping or a run held at the judged op. The least saturation margin was 76.7 mV in the nominal benches (at ff) and 66.9 mV in offset sample 26 at ff. The operating point of the schematic at tt with its nodesets moved to CMC at VDD and ngspice's stepping turned off ends in ngspice's transient op, a pseudo-transient that stops on a settling test: both outputs at 0.873 V, and CMS at 0.904 V, 30 mV from their mean, with the current of the sense chain still flowing into its capacitors. The old rule and the two 50 mV rules pass that point, and the 2 mV rule fails it, which `dcop-real-fdota-false` in tests/dcop.test holds.

The ac, loop, swing, op, offset, rej and cmload decks run under KLU (`.option klu`), which solves the RC-extracted cell three to four times faster: the loop bench at tt took 14.7 CPU-s against 54.8 s, with every figure equal to the last printed digit. A full `signoff run signoff/ota.toml` under KLU gave every row within 0.4% of the run before it (the largest difference, 4.854 against 4.872 mV, is the output CM of offset sample 5 at ss). ngspice 45 runs no noise analysis under KLU ("not (yet) supported"), so the noise decks keep the default solver. In that run the judge voided every noise run for the missing figures, and signoff, which gates nothing on a stretch row, passed with the output noise not measured.

The rej bench runs through benches/dcop.tcl as well. The runs of this paragraph were made on the cell with the hand cell's bias diodes. Each of its ac analyses works out its own operating point with the options in force, from the nodesets, and does not start from the op before it (ngspice manual, .OP: Operating Point Analysis). On sf sample 70003 an op by Newton reached the real solution, and the ac runs after it under `option noopiter` settled with CMS at 15.1 MV. As a plain deck, `signoff sim signoff/ota.toml rej --corner sf --samples 40 --seed 7 -j 3` read a CMRR of 27.52 dB in sample 70003 and a PSRR of -40.51 dB in sample 70028. An op added to those two decks put CMS at 15.1 and 10.6 MV and the outputs at -0.92 and -0.90 V, which we could reproduce outside signoff only with the hs a compatibility mode that its logs report. Through dcop.tcl the same command at the five corners took Newton in all 200 runs, and every ac run's operating point was the judged op to the last digit. Samples 70003 and 70028 at sf now read 85.03 and 73.31 dB of CMRR and 101.93 and 95.08 dB of PSRR. Sample 70021 at fs of the earlier `bin/bidgm bench all -corners {sf fs} -mc 40 -seed 7` run had also settled on a false point (CMS at -20.7 MV, outputs at 2.46 V), where its PSRR of 62.09 dB passed unnoticed, and it now reads 106.76 dB. Without `rshunt=1e12` in the deck, all three ways ended with an xhigh_po error at ff in sample 70037, so the deck keeps it. The worst of the 40 samples of seed 7 at each corner are listed below, and `bin/bidgm bench all -corners {sf fs} -mc 40 -seed 7 -jobs 3` gives the same rej rows at sf and fs. With the sized cascode bias the plain deck also settled on a false point in tt sample 70007 (28.21 dB of CMRR and -37.8 dB of PSRR in `bin/bidgm bench all -corners {tt ss ff} -mc 40 -seed 7 -jobs 4`, before the rej bench moved to dcop.tcl). The datasheet gives the rej figures of the sized bias through dcop.tcl.

| corner | worst CMRR (dB) | sample | worst PSRR (dB) | sample |
|---|---|---|---|---|
| tt | 68.10 | 70038 | 95.12 | 70013 |
| ss | 68.54 | 70038 | 91.01 | 70038 |
| ff | 67.19 | 70038 | 94.26 | 70028 |
| sf | 69.63 | 70038 | 95.08 | 70028 |
| fs | 66.13 | 70038 | 95.66 | 70028 |

### Hand layout

The hand layout (layout/fdota.tcl of revision b16220d, 78.2 x 119.2 um, 9325 um2) is retired. Its sign-off run gave 71.28 dB of gain and 29.71 MHz at tt, 67.32 dB at ss_low_rc, 82.19 degrees of DM margin and 74.99 degrees of CM margin at worst, 3.37 to 3.43 mV of offset (mean + 3 sigma) and at most 165.23 uA. The wire-resistance comparison below is from that layout.

### Wire resistance

The table compares the run of the hand layout with resistance and capacitance against the earlier sign-off run with capacitance only (same layout and benches).

| figure | capacitance only | with wire resistance |
|---|---|---|
| DC gain at tt / ss_low_rc (dB) | 71.3 / 67.4 | 71.28 / 67.32 |
| unity-gain frequency at tt / ss (MHz) | 29.8 / 23.5 | 29.71 / 23.48 |
| DM phase margin, worst (deg) | 82.7 | 82.19 |
| CM phase margin, worst (deg) | 74.3 | 74.99 |
| CM unity-gain frequency at tt (MHz, `make check`) | 12.8 | 12.6 |
| offset, mean + 3 sigma at tt (mV) | 3.34 | 3.38 |
| supply current, worst (uA) | 165.1 | 165.23 |
| output noise, worst (uV) | 85.7 | 86.8 |

Wire resistance costs about 0.5 degrees of DM margin and 0.1 dB of gain and moves nothing else by more than 2%. It makes the simulations slower, and the sign-off run takes about 75 CPU-minutes. The common-mode unity-gain frequency moves from 14.5% to 16.0% below the hand value, past the 15% of the check `cm_ugf_hand`, which is a listed miss in signoff/pending.

With wire resistance the first Newton step of the DC solution can drive the voltage across an xhigh_po body far out of range, which ngspice reports as an error before it recovers, and `signoff` voids such a run. This happened in 11 of 200 offset samples. The offset and rej benches therefore started the DC solution with gmin stepping (`.option noopiter`). Both now run through benches/dcop.tcl instead (DC operating point on the extracted cell, above).

Extraction costs about 3 degrees of differential phase margin and 0.7 MHz of unity-gain frequency at ss against the schematic. The common-mode loop loses the most, from 15.6 to 12.6 MHz at tt, through the 57 fF of wiring on CMS.

## Hand values of the tool-sized cell

Sign-off moves from the hand cell to the tool-sized cell of `make size` (build/ota.par). Its hand values are in spec/fdota_tool_hand.txt, in the format of spec/fdota_hand.txt, and are worked here for the schematic that `bin/bidgm sch build/ota.par -out build/xschem -netlist` writes. The common-mode loop below was worked while the cell still had the hand cell's bias diodes, and the DC gain at 125 C was worked again with the sized cascode bias. The device figures come from `make opinfo CORNER=C CELLS=build/xschem/fdota_core.spice`. The opinfo run now sets the kit's `ngbehavior=hsa`, as sign-off, the lookup tables and `make predict` do. Without it ngspice read the gds of the tool cell's PMOS cascode 6% low at ss, which is 0.3 dB of gain. The hand cell's figures at ss and ff in the sections above were read without it. Its PMOS cascode's gds moves by 5% at ss and 8% at ff, other figures by 3% or less, and those at tt do not move.

### Common-mode loop

Step 6 of the sizing takes the loop gain as T = (Ictrl/Idiode) (gm_cmfb/2) alpha / (j w Cout) with gm_cmfb from the tables, alpha = 0.946 and Cout = Ccm + 0.17 pF. With the drawn 1.13 pF this crosses unity at 11.5 MHz at tt. The loop bench on the schematic crosses at 7.76 MHz (`signoff sim signoff/ota.toml loop ac op --schematic --corner tt`), 0.67 times that, and the ratio is 0.70 at ss and 0.64 at ff.

We took every factor of the loop gain from the operating point at tt and evaluated it at the crossing. The loop gain per side is

T = M G_cmfb alpha / Y_cm

where M = 2 gm3C / (gm4 + j w C_G) is the mirror from the CMC diode into the controlled sources, G_cmfb is the current of XMC2 per volt on CMS, and Y_cm is the common-mode admittance that the controlled current of one side sees.

| factor | step 6 | tool cell at 7.7 MHz | effect on the crossing |
|---|---|---|---|
| mirror M | 2 | 1.96 | -2% |
| G_cmfb | 49.9 uS | 46.7 uS | -6% |
| alpha | 0.946 | 0.893 | -6% |
| load, abs(Y_cm)/w | 1.30 pF | 1.69 pF | -23% |
| crossing | 11.5 MHz | 7.72 MHz | |

- Mirror. XMC4 (62.6 uS) drives the gates of five pfet fingers of W=10 L=1 (245 fF with overlap) on CMC and CMG, a pole at 41 MHz.
- CMFB pair. XMC1 and XMC2 carry 5.16 and 4.72 uA at tt, so G_cmfb = (gm2 + gmbs2) gm1 / (gm1 + gmbs1 + gm2 + gmbs2) = 48.8 uS, against gm/2 = 49.9 uS from the tables. The tail XMC0 follows IBIAS (see below), which takes another 2.1 uS.
- Alpha. The source of XMC1 follows CMS by 0.43, so its gate loads CMS with 0.57 of its 42.7 fF of gate-source capacitance, 7.3 fF to the body and 2.5 fF of overlap to CMD, which swings 0.94 times the other way. Each 15 Mohm resistor is an RC line of 65 fF, whose end admittance sqrt(j w C / R) is 6.7 fF and 0.32 uS at 7.7 MHz. This gives C_CMS = 50 fF where step 6 takes the 24 fF of the hand cell's W=4 gate. The cm-split run reads alpha = 0.892.
- Load. Step 6 counts the CM capacitors and 0.17 pF. The outputs of the tool cell hold 1.12 pF of MiM (2 fF/um2 over (w + 0.15 um) squared), 23 fF of sense capacitor (Cs (1 - alpha)), 7 fF of resistor end and 10 fF of drains. A fraction k = 0.95 of a current at the folding node reaches the output, so the controlled current sees 1.22 pF. The remaining 0.47 pF of abs(Y_cm)/w comes from the inputs, which follow the outputs in the loop bench's unity-gain feedback.

The inputs load the loop in two ways.

- Tail and input gates. The tail follows the inputs by a_t = gm1 / (gm1 + gmbs1 + gds0 + gds1) = 0.83, and the pair's body effect takes the rest. Each folding node supplies a_t times half of the tail node's 247 fF (24 XM0 drains and 16 pair sources) and of its 24.4 uS. The tail's gds is high because XM0 sits at a VDS of 0.23 V. The input gates add 45 fF per side through their gate-drain and gate-body capacitance. Their gate-source current flows into the tail and is counted there. Together this is 0.15 pF and 10 uS per side.
- Tail-to-IBIAS coupling. The 24 tail fingers couple the tail into IBIAS through 154 fF of gate-drain capacitance. IBIAS holds 5.0 pF (36 gates of L=2 and the 1.04 pF of XCB1 and XCB2) against the 88 uS of XMB, so it moves by a_t j w C_gd0 / (gm_XMB + j w C_IBIAS), 0.024 of the output at 20 degrees. Every current of the cell is a copy of IBIAS. At each folding node the tail pulls 12 units of it and the fixed sources push back 13 through VBP, while the sinks pull 3 units at the output. These nearly cancel at low frequency. VBP (two diode fingers, 130 uS, against 1.38 pF of 28 gates) has its pole at 15 MHz, however, so at the crossing the sources lag by 27 degrees and leave 0.28 pF and 5.5 uS per side.

At low frequency the tail's conductance sets the loop gain to T0 = M G_cmfb k / (a_t gds0/2) = 9.2 (19.3 dB, 19.6 dB in the loop bench). The loop's first pole therefore sits near 1 MHz instead of at DC, and the crossing still equals the loop's gain-bandwidth to within 1%.

The cm-split run holds IBIAS and the input common mode at AC ground in turn, in four copies of the cell that each carry the loop bench's probe (`make cm-split CORNER=tt CELLS=build/xschem/fdota_core.spice`, benches/cmsplit.sp). The run goes through benches/dcop.tcl, and benches/cmsplit.judge holds each copy's operating point to the rules of benches/fdota.judge.

| copy | cm-split (MHz) | hand (MHz) |
|---|---|---|
| as in the loop bench | 7.75 | 7.72 |
| IBIAS held | 9.91 | 9.80 |
| input common mode held | 10.98 | 11.01 |
| both held | 11.12 | |

The coupling into IBIAS costs 22% of the crossing and the rest of the input following 11%. On the hand cell the same run (`make cm-split CORNER=tt`) reads 15.6, 18.1, 20.2 and 20.4 MHz, so the gap between its loop bench and its hand value of 18.7 MHz in the common-mode loop section above has the same two causes. At the crossing the run reads the tail at 0.807 of the output, IBIAS at 0.025 and 20 degrees and VBP at 0.034 and -189 degrees. The hand figures are 0.83, 0.024 and 20 degrees, and 0.029 and -187 degrees. The hand loop gain uses no probe and agrees with the loop bench to 0.5%, so the probe's place between CMC and CMG does not cause the gap. The probe sits on CMG, which carries every path from the CMFB amplifier to the controlled sources, and Middlebrook's combination accounts for the diode on one side against the gates on the other.

| corner | loop bench (MHz) | CM phase margin (deg) | step 6 (MHz) | hand (MHz) |
|---|---|---|---|---|
| tt | 7.76 | 88.2 | 11.5 | 7.72 |
| ss | 5.91 | 89.4 | 8.5 | 5.87 |
| ff | 9.55 | 88.1 | 15.0 | 9.53 |

The loop bench figures are from `signoff sim signoff/ota.toml loop ac op --schematic --corner C`. The hand figures at ss and ff take the MiM capacitance and sheet resistance of those corners (cap and res high at ss, low at ff). The sf and fs corners read 8.25 and 7.10 MHz and have no hand value.

Step 6 leaves out the fold fraction k, the gate of the tool's CMFB device on CMS and the two loads of the input following. With them, 15 MHz at ff needs four units of 8.2 um (0.56 pF per output) where step 6 draws 11.7 um (1.13 pF), and the loop would cross at 12.3 MHz at tt and 14.9 MHz at ff by hand. The sizing code is not changed here.

The hand value in spec/fdota_tool_hand.txt is 7.7 MHz, for the schematic. Wiring of a layout will load the outputs (6% off the crossing per 100 fF on each output), CMS (11% per 50 fF, through alpha) and CMC and CMG (0.5% per 30 fF, through the mirror pole). Capacitance on TAIL (1% per 50 fF) and on VBP (1% per 100 fF) lowers the crossing a little further, and capacitance on IBIAS raises it. With the wiring that extraction found on the hand cell (96 fF per output, 57 fF on CMS, 29 fF on CMC and CMG), the hand value would be 6.3 MHz.

The centroid layout of the tool-sized cell puts 94 fF of wiring from each output to nodes that do not follow it (89 fF of it to VSS), 43 fF from CMS to VSS, 35 fF on CMC and CMG, 84 fF on TAIL and 77 fF on VBP, and couples TAIL to IBIAS through another 24 fF. These are sums of the wiring capacitors of the extracted fdota_core in the sign-off run, grouped by net. The factors above then give 7.72 x 0.944 (outputs) x 0.905 (CMS) x 0.994 (CMC and CMG) x 0.983 (TAIL) x 0.992 (VBP) x 0.966 (TAIL to IBIAS) x 1.008 (178 fF more on IBIAS) = 6.22 MHz, which is the value in spec/fdota_tool_hand.txt. The loop bench on the extracted layout read 5.84 MHz at tt with the hand cell's bias diodes. With the sized bias it reads 5.74 MHz, 7.7% below the hand value (`signoff sim signoff/ota.toml loop --corner tt` and `bin/bidgm crosscheck` as `make check` runs them).

### DC gain at 125 C

As for the hand cell, the gain is k gm1 (Rout || Rsense), with the sense resistors' body taken at the kit's temperature coefficient. The fold fraction k = (gm5 + gmbs5 + gds5) / (gm5 + gmbs5 + gds5 + gds1 + gds3) is 0.936 and is worth 0.57 dB, which the hand cell's section left out. The PMOS side of Rout is ro5 + (ro1 || ro3) (1 + (gm5 + gmbs5) ro5), with ro3 for the 13 fixed and 2 controlled fingers, and the NMOS side is ro7 + ro9 (1 + (gm7 + gmbs7) ro7). The device figures are from `make opinfo CORNER=ss CELLS=build/xschem/fdota_core.spice`. ss_low_rc differs from ss only in its passives, so both share them.

Each resistor is 18 segments. The body of a segment is Rs (l - 0.0592) / (w - 0.056 - 0.0672 (0.69 - w)) = 416.5 Rs, which is 958.0 kohm at res high (2300 ohm/sq) and 708.1 kohm at res low (1700 ohm/sq). The two heads add 0.25 and 0.20 kohm. At 125 C the body takes 0.765 and 0.795 of its value and the heads 0.827 of theirs.

| quantity | ss | ss_low_rc |
|---|---|---|
| gm1 | 981 uS | 981 uS |
| PMOS side | 6.88 Mohm | 6.88 Mohm |
| NMOS side | 68.8 Mohm | 68.8 Mohm |
| Rout | 6.26 Mohm | 6.26 Mohm |
| Rsense in ngspice | 17.25 Mohm | 12.75 Mohm |
| Rsense at 125 C | 13.20 Mohm | 10.14 Mohm |
| gain by hand, Rsense in ngspice | 72.50 dB | 71.72 dB |
| gain by hand, Rsense at 125 C | 71.81 dB | 71.01 dB |
| ac bench, unchanged | 72.48 dB | 71.70 dB |
| ac bench, body scaled | 71.80 dB | 70.99 dB |

The device figures are those of the sized cascode bias, and the bench figures are from `make hotgain` on the extracted layout of its sign-off run. With the hand cell's bias diodes the same sums gave 71.92 and 71.11 dB, and the hotgain rerun on the schematic 71.91 and 71.10 dB. The new bias lowers the NMOS side from 91.4 to 68.8 Mohm and k from 0.947 to 0.936, and raises the PMOS side from 6.78 to 6.88 Mohm. By hand and in the bench the temperature coefficient costs 0.7 dB, which leaves 11.0 dB above the 60 dB limit at ss_low_rc.

### Method checks

`make check` runs `bin/bidgm crosscheck` on the extracted layout at tt and on `make hotgain`, and all seven checks pass in the run of the sized cascode bias: cm_ugf_hand reads 5.74 against 6.22 MHz (7.7% apart), hot_gain_ss 71.80 against 71.8 dB and hot_gain_low_rc 70.99 against 71.0 dB. Before the bias was sized, the same check on the schematic (`-hot build/hotgain_sch/gain.txt`, with the tt loop and ac runs on the schematic) read 7.76 against 7.7 MHz, 71.91 against 71.9 dB and 71.10 against 71.1 dB. The cm_ugf hand value of 6.22 MHz was worked for the layout with the hand cell's bias diodes and was not worked again.

## Swing and noise of the tool-sized cell

The device figures in this section come from `make opinfo CORNER=C CELLS=build/xschem/fdota_core.spice` in the kit's hsa mode, as in the sections above. The opinfo target also takes the six crossings at 1.62 V of signoff/ota.toml by their names (ss_cold, ff_hot_low, sf_low_cold, sf_low_hot, fs_low_cold and fs_low_hot), with their process, supply and temperature. It keeps the passives nominal, which set none of these operating points. ss_low_rc differs from ss only in its passives and shares its device figures.

### Output limits at 1.62 V

An output stays in saturation from the drain of its sink plus the VDSAT of the NMOS cascode (bottom limit) up to the folding node less the VDSAT of the PMOS cascode (top limit). The sink's drain sits at VBNC less the VGS of XM7, and the folding node at VDD less the VSD of the PMOS source, so the cascode bias sets both limits. With the sources and sinks held at exactly their VDSAT, the limits would be VDSAT9 + VDSAT7 and VDD - VDSAT3F - VDSAT5.

The table gives one finger of each device in volts. The last column is the differential output at which the first output reaches its limit while both swing about VCM = 0.9 V.

| corner | VDSAT XM3F | VDSAT XM5 | VDSAT XM7 | VDSAT XM9 | sum | VSD XM3F | VDS XM9 | bottom | top | vd at the first limit |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 0.147 | 0.118 | 0.144 | 0.123 | 0.532 | 0.297 | 0.253 | 0.397 | 1.206 | 0.61 |
| ss_cold | 0.106 | 0.085 | 0.089 | 0.075 | 0.356 | 0.200 | 0.187 | 0.276 | 1.335 | 0.87 |
| ff_hot_low | 0.145 | 0.115 | 0.142 | 0.122 | 0.525 | 0.286 | 0.229 | 0.371 | 1.218 | 0.64 |
| sf_low_cold | 0.106 | 0.084 | 0.089 | 0.075 | 0.354 | 0.198 | 0.171 | 0.260 | 1.338 | 0.88 |
| sf_low_hot | 0.147 | 0.117 | 0.142 | 0.123 | 0.529 | 0.293 | 0.235 | 0.377 | 1.211 | 0.62 |
| fs_low_cold | 0.105 | 0.084 | 0.089 | 0.075 | 0.354 | 0.195 | 0.183 | 0.272 | 1.340 | 0.88 |
| fs_low_hot | 0.146 | 0.116 | 0.143 | 0.123 | 0.528 | 0.290 | 0.247 | 0.390 | 1.214 | 0.63 |

The figures are those of the sized cascode bias. The four saturation voltages add up to 0.532 V at worst (ss) and to 0.354 V at -40 C, so the 0.6 V budget of the output stacks holds at every 1.62 V corner. At ss the sources sit 0.15 V and the sinks 0.13 V above their VDSAT (of the model), and each output is in saturation over 0.81 V (0.40 to 1.21 V), where the saturation voltages alone would leave 1.09 V (0.27 to 1.36 V). Step 4 holds at least 0.05 V over 2 / (gm/ID) at its least corner (ff), and 2 / (gm/ID) lies 0.04 V (sources) and 0.02 V (sinks) above the model's VDSAT at ss, where the excess is greatest (0.11 V for both). VCM lies 0.10 V above the middle of the range at ss, so the top limit is reached first, at a differential output of 2 (1.206 - 0.9) = 0.61 V.

With the hand cell's bias diodes the same run gave 0.534 V of saturation voltages, the sources 0.24 V and the sinks 0.19 V above VDSAT, a range of 0.46 to 1.12 V and the first limit at 0.43 V.

The swing bench presets the outputs through the reset of S3. In reset each input is joined to its output, and the output plates of the feedback capacitors are held at VDD - 0.2 V on the OUTP side and 0.2 V on the OUTN side. When the plates are switched to the outputs, OUTP is driven towards the top and OUTN towards the bottom, and the balanced input current then ramps OUTP down and OUTN up at about 0.5 V/us each until both stop. vd_max is therefore read during the preset with OUTP high and OUTN low, and vd_min at the end of the run with OUTP low and OUTN high. The single-ended ends follow as vd_max = OUTP high - OUTN low and vd_min = OUTP low - OUTN high. The differential figures alone do not give them, because the output common mode is not at VCM at either instant.

`make swing-ends` ran `signoff sim signoff/ota.toml swing --corner C` on the extracted layout at each 1.62 V corner, then reran that deck with the four waveforms kept (benches/swing_ends.tcl). It prints the outputs at the two instants. It also reads the ramp's gain, vd over the input difference across chords of 20 mV of vd, and finds the two ends of the range over which that gain stays above the 60 dB of the dc_gain row. The rerun's operating point is judged as the sign-off run's was (benches/rerun.tcl). Under the deck's trapezoidal rule its vd figures equal those of the sign-off run. The target now runs at every corner and crossing and integrates by Gear's method, because the trapezoidal rule makes the inputs ring from one time point to the next at ff, and the fdota datasheet, section "Linear swing", gives those figures. The table below is from the earlier run.

| corner | vd_max (V) | OUTP, OUTN at vd_max | vd_min (V) | OUTP, OUTN at vd_min | gain at vd = 0 (dB) | vd above 60 dB (V) | higher output at those ends, OUTP and OUTN | hand top |
|---|---|---|---|---|---|---|---|---|
| ss | 1.105 | 1.393, 0.288 | -1.585 | 0.004, 1.589 | 72.6 | -0.630 to 0.589 | 1.181, 1.210 | 1.206 |
| ss_low_rc | 1.092 | 1.376, 0.284 | -1.585 | 0.004, 1.589 | 71.9 | -0.641 to 0.562 | 1.167, 1.218 | 1.206 |
| ss_cold | 1.117 | 1.413, 0.296 | -1.591 | 0.004, 1.595 | 75.0 | -0.861 to 0.853 | 1.310, 1.327 | 1.335 |
| ff_hot_low | 1.093 | 1.375, 0.282 | -1.585 | 0.004, 1.589 | 71.9 | -0.669 to 0.568 | 1.166, 1.228 | 1.218 |
| sf_low_cold | 1.111 | 1.391, 0.280 | -1.591 | 0.004, 1.595 | 75.9 | -0.873 to 0.862 | 1.310, 1.330 | 1.338 |
| sf_low_hot | 1.100 | 1.376, 0.277 | -1.585 | 0.004, 1.589 | 73.0 | -0.650 to 0.596 | 1.179, 1.217 | 1.211 |
| fs_low_cold | 1.110 | 1.397, 0.287 | -1.591 | 0.004, 1.595 | 76.0 | -0.867 to 0.857 | 1.312, 1.332 | 1.340 |
| fs_low_hot | 1.098 | 1.380, 0.281 | -1.585 | 0.004, 1.589 | 73.1 | -0.646 to 0.592 | 1.182, 1.220 | 1.214 |

The table is `make swing-ends` on the sign-off run of the sized cascode bias.

- The bench's lowest output is 4 mV and its highest 1.59 to 1.60 V at every corner, both at vd_min. By then the input current has carried the inputs to -0.32 and 1.55 V (ss, in the waveform that `make swing-ends` keeps in build/swing_ends/ss/swing_ends.txt), so the loop is open and the outputs sit at the rails. These ends lie 0.26 to 0.39 V below the hand bottom limits and 0.25 to 0.38 V above the hand top limits.
- At vd_max OUTP is at 1.38 to 1.41 V and OUTN at 0.28 to 0.30 V while the preset is still settling. Both lie outside the hand limits too.
- On the ramp the gain stays above 60 dB until the higher output comes near the hand top limit. The two readings (OUTP at the start of the ramp, OUTN at its end) lie 40 mV below to 12 mV above the hand value, and their mean lies 10 to 19 mV below it. The lower output is then at 0.45 to 0.61 V, above the hand bottom limit, so the bench does not reach the bottom limit while the OTA holds its gain.

The budget of 0.6 V of saturation voltage holds, and the ctia_swing row reads its 2 V and more by counting the outputs up to the rails, which is how the specification defines the swing (the highest minus the lowest differential output during integration above saturation). At 1.62 V the OTA keeps 60 dB over 1.20 to 1.25 V of differential swing at 125 C and 1.71 to 1.74 V at -40 C, where the hand cell's bias diodes gave 0.88 to 0.93 V and 1.50 to 1.55 V. The bias now holds the sources and sinks near the margin of step 4, and what remains is set by VCM. The top limit lies 0.31 V above VCM = 0.9 V at ss and the bottom limit 0.50 V below it, so a VCM of 0.80 V at 1.62 V would give 1.62 V of linear swing by the hand limits. The saturation voltages alone leave 1.09 V per output at ss, so 2 V of differential swing at 60 dB would need VCM in the middle of the range and no more than 0.09 V of excess over VDSAT in the two stacks together, against 0.28 V now. VCM is an input of the cell and is set by the CTIA channel, which is not built yet.

### Output noise at tt

This section was worked on the tool-sized cell with the hand cell's bias diodes, before step 4 sized them. There the noise bench read 72.68 uV at tt on the schematic (`signoff sim signoff/ota.toml noise --corner tt --schematic`) and 73.83 uV on the extracted layout, in the sign-off run and in `make noise-layout CORNER=tt`. With the sized bias the schematic reads 72.10 uV and the sign-off run 73.24 uV. The sources and sinks keep their current and density, and the figures below were not worked again. We worked the hand estimate as in the output noise section of the hand cell, with the device figures of `make opinfo CORNER=tt CELLS=build/xschem/fdota_core.spice`.

- Each output carries 4.00 pF of load, 1.12 pF of CM capacitors, 0.21 pF of sense capacitor, 0.18 pF of input gates (8 fingers of 22.7 fF, which the output drives in the bench's unity-gain feedback) and about 15 fF of drains and resistor end, 5.53 pF in all. This gives 2kT/C = 1499 uV^2 at 27 C.
- The PMOS cascode takes gm5 + gmbs5 + gds5 = 283.8 uS (three fingers) against 14.9 uS of output conductance of the pair and the sources on the folding node, so k = 0.950. With gm1 = 1202 uS the closed-loop pole is k gm1 / (2 pi C) = 32.9 MHz and the noise bandwidth 51.6 MHz.
- Gamma from the model cards is 1.54 for the pair, 0.93 for both PMOS sources and 2.09 for the sinks.
- The split bench gives flicker densities at 1 kHz of 193.2 nV/sqrt(Hz) for the pair, 33.1 for the fixed sources and 35.4 for the sinks. With fp = 32.9 MHz the nfet integral is 94.5 and the pfet integral ln(fp / 1 Hz) = 17.3. The controlled sources take the fixed sources' flicker times 2 gm3C^2 / (13 gm3F^2) = 0.142.

The simulated figures come from `make noise-split CORNER=tt` on the schematic.

| group | instances | simulated (uV^2) | of it flicker | hand (uV^2) | of it flicker | hand against simulated |
|---|---|---|---|---|---|---|
| input pair | XM1, XM2 | 3407.6 | 1182.9 | 3362.6 | 1167.2 | -1.3% |
| fixed PMOS sources | XM3F, XM4F | 933.1 | 19.1 | 952.6 | 19.0 | +2.1% |
| controlled PMOS sources | XM3C, XM4C | 137.2 | 2.7 | 140.0 | 2.7 | +2.0% |
| sinks | XM9, XM10 | 755.5 | 39.8 | 758.2 | 39.1 | +0.4% |
| PMOS cascodes | XM5, XM6 | 18.8 | 0.04 | left out | | |
| NMOS cascodes | XM7, XM8 | 29.5 | 0.5 | left out | | |
| tail, bias network, CMFB amplifier | | below 1e-18 | | 0 | | |
| sense resistors | XRSP, XRSN | 0.0002 | | 0.09 | | |
| total | | 5281.7 (72.68 uV) | 1245.0 | 5213.5 (72.20 uV) | 1228.0 | -1.3% |

The hand total is 68 uV^2 (1.3%, 0.47 uV) below the schematic. The cascodes, which the hand figures leave out, hold 48 uV^2 of that, and the remaining groups agree within 2.1%. The pair comes out 1.3% low and the sources 2% high by hand, which we have not traced further. The sense resistor row holds the resistor heads in the simulation and the two 15 Mohm bodies, 2kT / (R k gm1 C), by hand. The first estimate of the hand cell's section, 2kT (1 + nf) / C with nf = (gm3F + gm3C + gm9) / gm1 = 1.03, gives 55.1 uV and leaves out 43% of the power.

Against the extracted layout the hand total is 237 uV^2 (4.4%, 1.63 uV) low. `make noise-layout CORNER=tt` runs `signoff sim signoff/ota.toml noise --corner tt`, reruns that deck with ngspice's noise summary on its first noise analysis (the output noise), judges the rerun's operating point as the sign-off run's was, and adds up the integrated contribution of every device of the extracted netlist (benches/noise_layout.tcl). It groups the transistors by type and gate net and the wiring resistors by net, and its groups add up to the bench total. A gate-net group also holds the bias devices on that net, whose noise cancels in the differential output.

| group | schematic (uV^2) | extracted layout (uV^2) |
|---|---|---|
| input pair (gates on INP, INN) | 3407.6 | 3332.4 |
| fixed sources (gates on VBP) | 933.1 | 896.1 |
| controlled sources (gates on CMC) | 137.2 | 137.1 |
| sinks (gates on IBIAS) | 755.5 | 765.0 |
| cascodes (gates on VBPC, VBNC) | 48.3 | 75.3 |
| wiring of INP and INN | | 149.8 |
| wiring of OUTP and OUTN | | 53.8 |
| wiring of VBP | | 21.4 |
| other wiring | | 19.8 |
| total | 5281.7 | 5450.8 |

The layout adds 169 uV^2, and the wiring resistance is its cause. Its thermal noise adds 245 uV^2, of which 150 uV^2 lies on the input routes, where it sits in series with the gates like the pair's own noise. Over the 51.6 MHz noise bandwidth this equals about 90 ohm in series with each input. The transistors' noise falls by 76 uV^2 (1.4%), most of it the pair's, about as much as the 94 fF of wiring on each output (hand values of the tool-sized cell, common-mode loop) narrows the noise bandwidth. The cascodes gain 27 uV^2. Their noise reaches the outputs through the capacitance of the folding nodes, which the wiring raises. The hand estimate counts none of the wiring, so it follows the schematic, and the layout's extra 1.2 uV is the resistance of the input and output routes.
