Design review
=============

The design review of the plan found nine faults before the first block was drawn, and a second review of the plan added three cases (S1 to S3). The first review of the landed fdota sent back the repairs L2 to L6, and the second the repairs L7 to L12. This table holds every finding with what we did about it and the test or run that covers it. A finding whose test belongs to a part that is not built yet keeps a ``bidgm:review:`` row in signoff/pending that names the part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A common-mode probe at the OTA ports breaks only the outer loop through the input pair, which never crosses unity, so the CM phase margin is undefined.
     - high
     - Core cell ``fdota_core`` with the break pins CMC and CMG, strapped in metal in ``fdota``. The CM probe of the loop bench sits between CMC and CMG.
     - ``loop`` bench at all 17 corners and crossings in ``signoff run`` (a missing crossing is a failed measure and voids the run). ``cm_ugf_hand`` in ``make check`` compares the tt unity-gain frequency of the extracted layout with the hand value within 15%. On the tool-drawn cell with the sized cascode bias it reads 5.74 MHz against 6.22 MHz by hand (spec/fdota_tool_hand.txt), 7.7% apart, in the crosscheck lines of ``make check`` (``signoff sim signoff/ota.toml loop --corner tt``, then ``bin/bidgm crosscheck``). The hand value counts the load of the inputs that follow the outputs, the tail-to-IBIAS coupling and the extracted wiring (fdota hand sizing, hand values of the tool-sized cell). It was worked with the hand cell's bias diodes and has not been worked again for the sized bias. The loop run's operating point, kept from its ac analysis in a rerun outside the repository, puts both outputs and CMS at 0.897 V and every node within the rails. The hand cell read 12.6 MHz against 15.0 MHz, a miss of 16.0% that those two loads explain.
   * - R2
     - An NMOS CMFB pair with diode loads cannot set the current of controlled NMOS sinks, and the output common mode lands near 1.09 V at ss.
     - high
     - The VCM-side PMOS diode, cascoded like the bias diodes, mirrors three times into a controlled part of each PMOS source.
     - ``op`` bench at every corner and crossing prints ``cms_err_mv`` and ``ictrl_ua``. The own row ``cms_error`` holds CMS minus VCM within 10 mV.
   * - R3
     - Nothing holds the CTIA input common mode, and dark current at 125 C pulls it out of the pair's range within about 35 us.
     - high
     - Input common-mode feedback in the CTIA channel, sized at ss and 125 C.
     - Not built yet. ``bidgm:review:R3`` names the CTIA channel.
   * - R4
     - An open-loop ``ac`` bench with only a 1 GH inductor cannot drive the input, because the inductor resonates with the gate capacitance near 11 Hz.
     - medium
     - Each input is driven through 1 F. The gain is read at 1 Hz.
     - ``input_drive`` in ``make check`` (1 Hz within 1 dB of 1 kHz at tt), and ``gain_methods`` and ``ugf_methods`` against the loop probe.
   * - R5
     - A CTIA reset that leaves both outputs at VCM allows only half of the 2 V swing.
     - medium
     - The output stacks are budgeted for 0.6 V of saturation voltage, and the swing bench presets the outputs to opposite ends.
     - The ``swing`` bench presets the outputs through the reset circuit of S3 and reads 3.03 V at tt and 2.68 to 2.71 V at the 1.62 V corners on the tool-drawn cell (``signoff run``). By hand the four saturation voltages of the tool-sized cell add up to 0.53 V at worst (``make opinfo`` at ss and at the 1.62 V crossings), inside the budget, where the hand cell had 0.66 V. Step 4 of the sizing now sizes the cascode bias diodes from narrow tables to hold the sources and sinks 0.05 V over 2 / (gm/ID) at the least corner, and each output stays in saturation from 0.40 to 1.21 V at ss (0.46 to 1.12 V with the hand cell's diodes). ``make swing-ends`` reran the bench at the eight 1.62 V corners, and now reruns it at every corner and crossing by Gear's method (datasheet, linear swing). The gain stays above 60 dB until the higher output comes within 40 mV of the hand top limit, which leaves 1.20 to 1.25 V of differential swing at 125 C and 1.71 to 1.74 V at -40 C. The bench's lowest and highest outputs, 4 mV and 1.59 to 1.60 V in ``make swing-ends`` on the sized cascode bias, are the rails after the loop has opened. The linear range is a figure of the datasheet; VCM, which sets the rest, belongs to the CTIA channel. tests/swing_ends.test holds the range reading to edges in both orders, a gain just above and just below 60 dB, and missing or garbled runs.
   * - R6
     - The transposed-axes fault makes sizing stop with an out-of-table error instead of a prediction miss.
     - high
     - ``make predict`` compares forward LUT reads with single-device ngspice operating points first, at grid points with VGS unlike VDS at every corner of the limits (within 2%), and only then sizes the OTA and runs the sized netlist.
     - The ``[[fault]]`` ``lut_axes_transposed`` (tests/faults/lut_axes_transposed.patch) in ``signoff run``: under the patch ``make predict`` stops at the forward reads with the nfet's gm/ID at tt read as 25.8 against 8.69 S/A (+196.8%), and misses gm/ID of both devices at every corner.
   * - R7
     - The reset transmission gate is nearly off at ss, -40 C and 1.62 V, and the LUT has neither L = 0.15 um nor body bias past 0.6 V.
     - medium
     - ``bidgm lut build -switch`` adds a table per device and corner at L = 0.15 um with body bias up to 1.2 V (nfet) and 1.98 V (pfet).
     - tests/lut.test, ``switch-vsb``: lookups at VSB 0.9 V and L 0.15 um in the nfet and pfet switch tables at ss, and ``second-*-switch_n``: the nfet switch table against a single-device ngspice operating point at VSB 0.9 V at tt and ss (gm/gds at ss is 4.1% low in triode, a listed miss). The reset-settling run at ss, -40 C and 1.62 V belongs to the CTIA channel, which ``bidgm:review:R7`` names.
   * - R8
     - An inverse gm/ID lookup on terminal currents finds a false root in the leakage floor.
     - medium
     - The LUT stores the device's own operating-point ID and gm (``@m...[id]``, ``[gm]``), and the inverse read keeps to the strong-inversion side of the peak. A target that the curve meets more than once there is refused: the kit's pfet at ff and -40 C has a second gm/ID hump near 21 S/A.
     - tests/lut.test, ``inverse-ff-nfet_01v8`` and ``inverse-ff-pfet_01v8``: 15 S/A at ff (-40 C) returns a VGS above the gm/ID peak, and the forward read there gives 15 S/A within 1%. ``inverse-peak-*`` and ``inverse-hump`` hold the root choice on small tables with the peak early, in the middle and with a second hump.
   * - R9
     - gm/ID 15 for the input pair ignores the area floor, and the load budget left out the CM capacitors.
     - medium
     - The hand sizing applies the 40 um2 area floor first (gm/ID 20.7, 16.8 and 23.9 at tt, ss and ff) and counts the CM and sense capacitors in the 5.06 pF load.
     - ``ac`` and ``loop`` at ss on the extracted netlist with the drawn CM capacitors, in ``signoff run``. ``size fdota`` applies the area floor first and takes gm from the final density (step 3 of build/ota_equations.md). ``make predict`` compares the gm of every device group sized from the tables, the DC gain, the unity-gain frequency, the supply current, the source VSD and the sink VDS with ngspice on the sized netlist at every corner. With the forward table reads these are 205 comparisons, all within 15% in the run on the sized cascode bias. The gain takes bias points per corner, the cascodes' body effect and the fold fraction, and the gain at ff, 7.26% low as a ratio, lies farthest from ngspice.
   * - S1
     - The CM correction range leaves out mismatch, and no binding row sees the outputs leave VCM.
     - high
     - The controlled current is 15 uA per side, against about 1.1 uA of sigma in the common-mode correction. The VBP diode has two fingers to reduce that sigma.
     - Own row ``offset_output_cm``: the output common mode of every one of the 40 offset samples within 50 mV of VCM.
   * - S2
     - The corner crossings run only on the shortest bench, which a collapsed amplifier passes.
     - high
     - The crossings are corners of signoff/ota.toml: ss at -40 C, ff at 125 C and 1.62 V, ss with low passives, ff with high passives, and sf and fs at both supply and both temperature extremes.
     - ``signoff run`` holds every binding row at all 12 crossings with ``op``, ``ac`` and ``loop``.
   * - S3
     - A switch across the CTIA feedback capacitor cannot preset the outputs to opposite extremes, so the channel has half the swing of the OTA's swing bench.
     - medium
     - In reset, each input is joined to its output by a switch and the capacitor's output plate goes to a preset level, and the swing bench uses that circuit.
     - The ``swing`` bench uses this reset with ideal switches. The channel itself is not built yet, ``bidgm:review:S3`` names it.
   * - L2
     - The sign-off run drew its 40 offset samples at tt only, so the offset at ss, ff, sf and fs gated nothing.
     - medium
     - ``signoff`` draws mismatch at the corners that a row names. The own rows ``offset_corners`` (mean -/+ 3 sigma within 9 mV) and ``offset_output_cm_corners`` (every sample within 50 mV of VCM) hold the specification's offset bar and the S1 bar at ss, ff, sf and fs.
     - ``signoff run signoff/ota.toml`` on the tool-drawn cell with the sized cascode bias (SIGNOFF PASS, values.csv sha256 0564c424): the mean plus 3 sigma reads 3.24 to 3.28 mV and the mean less 3 sigma -3.16 to -3.21 mV at the four corners, and the output common mode of the 160 corner samples lies between -27.2 and +23.1 mV of VCM. The hand layout read 3.37 to 3.43 mV and -23.5 to +28.4 mV.
   * - L3
     - Wire resistance was not extracted, so no row saw it.
     - medium
     - Both cells are extracted with ``parasitics = "rc"``. On the RC netlist Newton and gmin stepping can carry an xhigh_po segment past about 800 V, where the kit's body turns negative, which gives an ngspice error or a false solution with the chain at kilovolts. Every bench runs through benches/dcop.tcl, which tries Newton from the deck's nodesets, then gmin stepping, then source stepping, and keeps the first run whose operating point passes the judge of L7. The rej deck keeps a 1 pA/V shunt on every node (``rshunt``), without which all three ways ended with an xhigh_po error at ff in sample 70037.
     - ``signoff run signoff/ota.toml`` at every corner and crossing under the judge of L7: 317 of 325 judged runs took Newton, and 8 offset samples (7 at ff, 1 at ss) had an xhigh_po error under Newton and took gmin stepping. None took source stepping or needed a run held at the judged op. tests/dcop.test holds the order of the ways and the held rerun (fdota hand sizing, DC operating point on the extracted cell).
   * - L4
     - The antenna rules were not run, and the input gates hang on metal2 and metal3 routes.
     - medium
     - ``bin/bidgm antenna`` runs Magic's antennacheck with the sky130A rules on the GDS of each cell and fails on a violation, a missing or unparsed report, or a layout with no transistor.
     - ``make check`` on both cells: 0 violations on 127 transistors of the tool-drawn cell. tests/antenna.test draws a gate whose metal2 wire is just past the 400 ratio (fails), just inside it (passes) and cut by a metal3 jump (passes), and holds the report parser to garbled, cut and empty reports. No jump or diode was needed.
   * - L5
     - ngspice does not apply the temperature coefficient of the xhigh_po body, so the gain at 125 C was simulated with a resistor about 22% too high.
     - medium
     - A second simulation reruns the ac deck of ss and ss_low_rc with every segment shortened so that its body takes the kit's coefficient (0.765 at res high, 0.795 at res low, tnom 25 C).
     - ``make hotgain`` in ``make check``, run after ``make layout lut size schematics`` on the tool-drawn cell with the sized cascode bias: 71.80 dB at ss and 70.99 dB at ss_low_rc, within 0.02 dB of the hand values 71.8 and 71.0 dB of spec/fdota_tool_hand.txt, where ``hot_gain_ss`` and ``hot_gain_low_rc`` allow 1 dB. The unchanged reruns read 72.48 and 71.70 dB, as the ac bench does. The operating point of every rerun, kept from its ac analysis in a rerun outside the repository, puts both outputs at 0.898 V and every node within the rails.
   * - L6
     - The hand noise estimate left 40% of the output noise power unexplained.
     - low
     - The split bench divides the output noise at tt by device group, and the hand calculation uses the kit's gamma, the current division at the folding nodes and the nfet flicker exponent.
     - ``make noise-split`` (schematic, tt): 5367 uV^2 simulated against 5359 uV^2 by hand on the hand cell. On the tool-sized cell with the hand cell's bias diodes the split read 5282 uV^2 (72.68 uV, equal to the noise bench) against 5213 uV^2 (72.20 uV) by hand, which leaves out the cascodes' 48 uV^2 (fdota hand sizing, swing and noise of the tool-sized cell), and the extracted layout read 5451 uV^2 (73.83 uV). With the sized cascode bias ``make noise-split CORNER=tt`` reads 5199 uV^2 (72.10 uV) and ``make noise-layout CORNER=tt`` 5364 uV^2 (73.24 uV, as the noise bench of the sign-off run). The hand estimate has not been worked again for the sized bias. ``make noise-layout`` splits the layout's noise by gate net and wiring net. On the sized bias the wiring resistance adds 243 uV^2, 148 of it on the input routes, and the transistors lose 77 uV^2 against the schematic. tests/noise_split.test holds every device in a group and the split total equal to the noise bench. tests/noise_layout.test holds the layout split to a divider of known noise, to groups just inside and just past 0.1% of the total, and to missing or garbled decks, netlists and raw files.
   * - L7
     - Only the op, offset and rej benches had their operating point judged, and only against 0.5 V past the rails. The ac, loop, noise and swing decks gave their figures from any DC point, and a plain ac deck of the same shape read a passing 62.09 dB PSRR with CMS at megavolts.
     - high
     - Every bench runs through benches/dcop.tcl with the rules of benches/fdota.judge: every node within 50 mV of the rails, CMS and the output common mode within 50 mV of VCM, CMS within 2 mV of the outputs' mean, and every transistor with a channel terminal on the signal path, CMFB amplifier or bias branches at or past its VDSAT. Each ac or noise run after the op must leave every transistor's VDS, VGS and VBS within 10 mV of the judged op, and each tran without uic must start there.
     - ``signoff run`` at every corner and crossing (L3 gives the ways taken). The least saturation margin was 76.7 mV in the nominal benches and 66.9 mV in an offset sample at ff. tests/dcop.test holds each rule just past and just inside its limit on a stand-in ngspice, the least margin in both orders, the later runs of ac, noise and tran, and three real runs: a one-transistor stage pulled into triode, an ac run after a change of supply, and ``dcop-real-fdota-false``, the fdota schematic pushed by a nodeset of CMC at VDD, with ngspice's stepping off, onto a transient-op point with CMS 30 mV from the outputs' mean, which fails.
   * - L8
     - benches/dcop.tcl carried a copy of signoff's pattern for worthless logs.
     - medium
     - The pattern is gone. A run fails on a non-zero exit status of ngspice, a line that starts with Error on either of its streams, an op reached by ngspice's transient op, a figure that the deck prints and the log lacks or holds without a number, and a tran that stops before its end.
     - tests/dcop.test: exit status, error line, transient op, missing and garbled figures, a name printed twice, a measure, and a tran 0.1 us short.
   * - L9
     - No bench ramps VDD, IBIAS or VCM, and every bench starts Newton near the intended point, so a second stable state would not be seen.
     - high
     - The startup bench starts fdota in unity-gain feedback from zero (uic) three times: all sources in 1 us, all in 100 us, and VDD in 1 us with IBIAS at 5 us and VCM at 10 us. 20 us after the last source, the own rows hold the output common mode within 20 mV of VCM and the differential output within 10 mV of its op value.
     - ``signoff run`` at all 17 corners and crossings on the extracted cell. Worst figures -7.49 mV of CM error (sf_low_hot) and 0.33 uV of DM error. The peak supply current of a 1 us ramp is 254 to 285 uA (datasheet, Start-up). tests/startup.test runs the deck on a stand-in cell with hand-worked figures.
   * - L10
     - The tables' cgg left out the overlap capacitance, so fT read 18 to 21% high for the nfet at L 0.5 um, and the forward check of ``make predict`` used the same formula.
     - medium
     - cgg of the tables is the operating point's cgg plus cgso, cgdo and cgbo, and the forward check takes its gate capacitance from the gate current of a 1 V AC source at 1 MHz.
     - tests/lut.test: the table against the AC gate capacitance at tt, nfet and pfet at L 0.5 and 1 um, within 0.37% (3% allowed), with cases just past 3% on either side. ``make predict``: 205 comparisons, none failed; no size moved.
   * - L11
     - The integrated noise row is three quarters thermal noise at the load and would pass a doubled flicker density of the pair.
     - medium
     - The noise bench refers the output noise to a source in the feedback path with a second ``.noise`` analysis and prints the density at 1 kHz and 100 kHz.
     - ``signoff sim signoff/ota.toml noise`` at every corner and crossing: 194.6 to 213.7 nV/rtHz at 1 kHz and 28.8 to 32.7 nV/rtHz at 100 kHz (datasheet, Input-referred noise density). The unity-gain output density agrees within 0.02% on the schematic at tt.
   * - L12
     - Stale text: L3, L5 and R1 figures, the source of the xschem views, the guard paragraph of the README, the size of the resistor array, and the area figure against the LEF.
     - low
     - Each passage gives today's figure with its run. The area figure is the GDS bounding box (124.12 x 119.19 um); the LEF outline leaves out the P+ implant that reaches 0.11 um past the resistor array's tap ring.
     - ``make hotgain``, the crosscheck of ``make check``, ``bin/bidgm guard`` on both cells, and klayout.db on the GDS.
