# bidgm

bidgm is a gm/ID sizing tool for analog blocks on the open sky130A PDK, written in Tcl 8.6. It drives ngspice, xschem and Magic, and hands every block to the sign-off command `signoff`. The tool is proved on one product, a fully differential CTIA photodiode readout for a small space payload. Its central block is `fdota`, a folded-cascode fully differential OTA.

The first block was sized and drawn by hand so that the topology, the testbenches and the sign-off flow were proven before the tool wrote them. The tool now sizes it, draws its schematics and its layout, and sign-off judges that tool-drawn block. The hand sizing (cells/fdota_hand.par) and the tool's sizing are explained in doc/fdota_sizing.md, and the design-review findings with the run that covers each are in doc/design_review.rst.

## Set-up

```
make            # tables, sizing, schematics and layout of fdota, then signoff run signoff/ota.toml
make check      # the project's own tests, the antenna and guard checks of both cells and the method cross-checks
```

`make check` is the test command that CI runs. `.ci/run` installs what the flow needs and runs both.

```
make va         # models/fdota.va from the tt figures of the last sign-off run, compiled by OpenVAF
make va-check   # the model in the sign-off bench set-ups at tt against that run's figures
```

The datasheet (doc/fdota.md, section "Verilog-A model") describes the model and its comparison with the extracted layout. CI runs `make va-check` after the sign-off run, whose figures it reads.

## The tool

`bin/bidgm help` lists the commands. Each step reads only what the step before it wrote.

```
bin/bidgm lut build -dev {nfet_01v8 pfet_01v8} -L {0.5 1 2} -corners {tt ss ff sf fs} ?-switch? ?-replace? ?-jobs N?
bin/bidgm lut lookup nfet_01v8 tt -L 1 -gmid 15 -vds 0.6 -vsb 0 id_w
bin/bidgm lut plot nfet_01v8 tt -out build/lut/nfet_01v8_tt.png
```

```
bin/bidgm size fdota -spec spec/ctia_ota.tcl -out build/ota.par
```

`size fdota` sizes the folded-cascode OTA from the tables and the limits in seven steps (offset area, gm for the unity-gain frequency, current at the area floor, mirrors and cascodes, output and sense resistance, common-mode loop, predictions per corner). It writes build/ota.par, build/ota_equations.md and the sized netlists build/fdota_core.spice and build/fdota.spice. Before it sizes, it checks that these four files can be written in their folder and that none of them would replace an input, and it checks every key of the spec, nested entries included, against the table of types and ranges at the head of lib/bidgm/size_fdota.tcl. A length must also be one that the tables were swept at (W = 10 um) for every corner, the gain target may not lie below the dc_gain row, and every mirrored current must be a whole number of reference units. A bad key or path is named on one line with exit 2. The four files are written beside their names and renamed in together, and a failure on the way puts back any file already replaced, so the files of an earlier run are never lost or mixed with a later one. `make size` runs it, and `make bench-size` times it. `make predict` first compares forward table reads with a single-device ngspice run at every corner (2% allowed), with gm/ID and gm/gds from its operating point and fT from its gm and the gate capacitance that a 1 V AC source on the gate draws at 1 MHz (C = -Im(Ig) / (2 pi f)), drain, source and body held. The device's own VGS, VDS and VBS must lie within 5 mV of its sources at the op and at the ac run. It then runs ngspice on the sized netlist at every corner against every prediction of build/ota.par (15% allowed; a miss stands in signoff/pending as `bidgm:predict:CORNER/FIGURE`). The operating point of each such run must pass benches/fdota.judge (Sign-off, below) before its figures are compared.

```
bin/bidgm sch build/ota.par ?-out DIR? ?-netlist? ?-svg?
```

`sch` draws xschem 3.4 schematics of `fdota_core` and `fdota`, their symbols and a schematic of each bench (op, ac, loop, offset, rej, noise, swing, startup) from a .par, with the device symbols of sky130A and a MOS finger per instance. The topology is that of cells/fdota_core.spice, as in `size`, and the benches are those of benches/ with the reference current and the op bench's replica taken from the .par. A reference source written as `dc VALUE pwl(...)` keeps its waveform, and each of its points at VALUE takes the .par's current too. `-netlist` runs xschem in batch for the netlists (the cells as LVS subcircuits, the benches as ngspice decks) and `-svg` writes a picture of each schematic. Without `-out`, `bin/bidgm sch build/ota.par` writes the committed views into xschem/ and the same views with their netlists into build/xschem, with the device groups of benches/noise_split.sp filled in, which is what `bench all` and sign-off simulate. With `-out DIR` it writes the views into DIR alone, and `-netlist` adds their netlists there. `make schematics` writes build/xschem with netlists and pictures. Sign-off holds the layout to those netlists and runs the xschem decks of the eight benches; cmload stays a plain deck in benches/, and `make schematics` fills the device groups of benches/noise_split.sp from the cell netlist (benches/noise_split.tcl). cells/fdota_hand.par describes the hand cell exactly. Its views go to a folder of their own (`-out build/xschem_hand`), because `-out` defaults to xschem/, which sign-off holds equal to the views of build/ota.par.

```
bin/bidgm layout ota -style centroid ?-par build/ota.par? ?-out build?
```

`layout` writes a Magic Tcl script (build/layout/fdota.tcl) with the sizes of the .par and the nets of cells/fdota_core.spice, and runs Magic in batch with the sky130A rc file, once per cell. The floorplan in layout/centroid.tcl draws the input pair as a common-centroid array (ABBA over BAAB) inside its own P+ guard ring, interleaves every other matched pair in units of two fingers about a shared drain, and ends every finger row in a dummy at each side. The sense resistors are series segments of res_xhigh_po_0p35 side by side with a dummy at each end, and the CM capacitors are MiM units in two rows, ABBA over BAAB. Both cells are drawn into a scratch folder and moved to build/gds only when Magic's full DRC finds nothing in either, with the LEF of `fdota` in build/lef (committed as lef/fdota.lef). `centroid` is the only style. `make layout` runs it.

`lut build` runs one ngspice process per corner (process, temperature and supply from signoff/ota.limits.toml) and writes the tables of each device and corner into build/lut. A list typed in braces reaches bidgm split into words by the shell, and bidgm joins it again, so the command above can be typed as it stands. Without `-switch` it writes exactly the tables that `size fdota` reads. The options are:

| option | effect |
|---|---|
| `-dev`, `-L`, `-corners` | devices, lengths in um and corners of the main tables, swept in VGS, VDS and VSB at W = 10 um as set in tech/sky130.tcl. Each length must lie within the drawn range of every device in tech/sky130.tcl (0.15 to 20 um for both), which is checked before ngspice runs |
| `-switch` | adds tables at L = 0.15 um with body bias up to 1.2 V (nfet) and 1.98 V (pfet) for the CTIA reset switch |
| `-narrow` | asks for the narrow tables, which every build writes anyway. It is kept for older command lines |
| `-replace` | writes every table of the run anew instead of merging it into the table already built |
| `-jobs N` | ngspice runs at once, the number of cores unless given |
| `-dir DIR` | folder of the tables, build/lut unless given |
| `-limits FILE` | limits file that gives the corners, signoff/ota.limits.toml unless given |

Every build adds the narrow tables, of W = 1 um fingers at L = 1, 2, 3 and 4 um, for the cascode bias diodes of `size fdota`. A narrow finger does not carry a tenth of a wide one's current (at tt and L = 1 um the 1 um nfet carries 11 to 15% less per um, and the pfet 1.8 to 9.6 times more, at VGS 0.6 to 1.2 V).

A table that is already built takes the lengths of a new run. The new run's rows replace a length that it repeats and the other lengths are kept, so `-L {0.75}` adds one length to the tables of the command above. A table of another version, model, corner setting, width or bias grid is refused with the reason before ngspice runs, and `-replace` builds it anew. Each table of a run is written beside its own name and renamed only when every table of the run is written, so a run that fails anywhere leaves every table as it was. Bad input, such as an unknown device or corner, a length out of range or a brace that is not closed, exits 2 with a one-line error.

The gate capacitance cgg of a table is the intrinsic cgg of the kit's BSIM4 instance plus its overlap capacitances cgso, cgdo and cgbo, which ngspice reports apart (at tt 0.49 fF per um of nfet width and about 0.15 fF/um for the pfet), and fT = gm / (2 pi cgg) and cgg_w are taken from that sum. tests/lut.test holds the sum within 3% of the gate capacitance from an AC gate current (as in `make predict`, below) for both devices at L = 0.5 and 1 um at tt. Tables of version 2 hold the overlap, and an older table, whose cgg left it out, is refused. `lut lookup` reads id_w, gmid, gmgds, ft, cgg_w or vgs at a swept length and width (`-W`, 10 um unless given), from `-vgs` or from `-gmid` on the strong-inversion side of the gm/ID peak. Reads interpolate between grid points (current, gm/gds and fT through their logarithms) and never extrapolate.

`make lut` builds the main, narrow and switch tables of every corner with `-replace`, so that build/lut holds exactly what the current sources make. A length merged into build/lut by hand is dropped there when make builds the tables again, so extra lengths are best kept in a folder of their own (`-dir`). `make bench-lut` times the build of the same set apart from build/lut.

```
bin/bidgm guard -gds build/gds/fdota_core.gds -cell fdota_core ?-ports {INP INN}? ?-pending signoff/pending?
```

`guard` reads one cell of a GDS with KLayout's Python module and checks the matching around the input pair. The input pair must sit in the hole of a closed P+ tap ring, and every row of transistor fingers and of xhigh_po resistor segments must end in a dummy at both ends. The input pair is found from the gates on the port labels (INP and INN by default), and nets are traced from diffusion and poly up to metal4. The definitions of finger, dummy, segment and row are the rules at the head of lib/bidgm/guard.py. The command prints each tap ring and each row with its two end fingers, then `guard: PASS` or `guard: FAIL` with the counts of rings, rows, dummies and resistor rows and the reasons. `$PYTHON_EXE` names the Python that has the module (CI sets /opt/eda/bin/python3). With `-pending`, a failure is shown in full and exits 0 when a row of the pending list has a key that matches `bidgm:layout:guard/CELL`, patterns such as `bidgm:layout:*` included. A cell listed by exactly that key that passes fails, so that the row is taken out.

Both tool-drawn cells of `make layout` pass (`bin/bidgm guard -gds build/gds/fdota_core.gds -cell fdota_core`, and the same for `fdota`). In each the check finds five tap rings, with the input pair's 16 fingers and their four dummies alone in a P+ ring, and ten rows of fingers and one row of 38 resistor segments, every one of them ending in a dummy at both sides (24 dummies). `make check` runs the check on both cells with `-pending signoff/pending`. The pending list holds no `bidgm:layout` row, so a failure in either cell fails `make check`.

```
bin/bidgm bench all -corners {tt ss ff} -mc 40 -seed 7 ?-config signoff/ota.toml? ?-out build/bench? ?-jobs 4?
```

`bench all` runs every bench that a row of the configuration uses through `signoff sim` on the extracted layout, once per corner, and prints one table per corner. Before the layout is drawn (no GDS of a cell where the configuration's library puts it), it runs on the schematic netlists with `--schematic`, says so on standard error, and each table's heading names the schematic. A missing schematic netlist is an error before any run. Each binding, stretch and own row gets a line with its figure, limit, worst value, margin and unit. A row without samples is read from the nominal run. A row with samples is read from the values that `signoff sim` writes to values.csv under the row's statistic (every sample, or the mean less and plus three sigma for `3sigma`). Only the benches of such rows (offset and rej) run with the `-mc` samples drawn from `-seed`, and the others run once. With `-mc 0` every bench runs once and every row takes its nominal value. The worst value is the one with the least margin, the first sample listed on a tie. The margin is the distance inside the nearer limit, negative past it. The table judges nothing, because only `signoff run` signs off, and a missed row (on which `signoff sim` exits 1) is shown with its negative margin and is no error. The area row is a figure of the layout and has no value here, since no bench prints it. `signoff sim --corner` holds every row at the named corner, so a row such as offset_corners is printed at tt as well. The text of each run and its folder are kept in build/bench/CORNER, and the tables in build/bench/table.txt. Bad options and a corner that the configuration does not hold exit 2. A bench that fails, a printed line that cannot be read and a row figure that no run printed exit 1. `-jobs` is the number of cores that `signoff sim` may use.

```
bin/bidgm signoff ota ?-config signoff/ota.toml? ?-pending signoff/pending?
```

`signoff ota` runs `signoff run signoff/ota.toml`, keeps its whole text in build/signoff/ota.txt, prints the verdict line and then the pending list, and exits with the status of `signoff`. A run that ends without a verdict line fails, with exit 2 where `signoff` itself exited 0.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the bidgm command and its tests |
| python3 3.11 | reads the TOML limits for the Tcl code (tomllib) |
| gnuplot | lookup-table plots |
| ngspice 45 | every simulation |
| OpenVAF | compiles the Verilog-A model for ngspice |
| xschem 3.4 | schematics, their netlists and pictures |
| Magic 8.3 | layout from the kit's device generators, LEF, extraction |
| netgen | LVS, run by signoff and by the schematic tests |
| KLayout | DRC, run by signoff |
| KLayout's Python module (klayout.db 0.30) | the guard-ring and dummy check and the layout pictures (layout/picture.py), run by `$PYTHON_EXE` |
| signoff | sign-off of the block: DRC, LVS, extraction, every specification row at every corner |

The sky130A PDK is found under `$PDK_ROOT` (default /opt/pdk).

## Sign-off

`signoff run signoff/ota.toml` judges the block. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its figure and reason. The specification's limits are in the locked signoff/ota.limits.toml and are never edited here. signoff/ota.toml adds the benches, the cells, the corner crossings and the project's own rows.

Every bench runs as a command bench through benches/dcop.tcl, which judges the deck's operating point before it prints a figure. The deck's control section starts with one op, and only ac, noise and tran analyses may follow it. The rules are in a judge file named on the command line (benches/fdota.judge, and benches/cmload.judge for the bench with two copies of the core):

| rule | fdota |
|---|---|
| every node within the rails | 50 mV |
| CMS and the output common mode from VCM | 50 mV each |
| CMS from the mean of the outputs, which no DC current may separate | 2 mV |
| every transistor with a channel terminal on a listed net, shorted dummies aside, has \|VDS\| of at least the model's VDSAT | the input pair, tail, PMOS sources, both cascodes, sinks, CMFB amplifier and bias branches |
| each later ac or noise run leaves every transistor's VDS, VGS and VBS, and each tran without uic starts every terminal, within this of the op | 10 mV |

A run also fails when ngspice exits with an error status, writes a line that starts with Error, reaches the op by its transient op (a pseudo-transient that stops on a settling test, which left the sense chain of fdota with CMS 30 mV from the outputs' mean), leaves out a figure that the deck prints, prints one that is no number, or stops a tran before its end. On the RC-extracted cell, Newton and gmin stepping can carry a segment of the sense resistors past about 800 V, where the kit's xhigh_po body turns negative, so the op is tried by Newton from the deck's nodesets, then by gmin stepping, then by source stepping. Where a later analysis leaves the judged point, the deck runs again by Newton with every node of that point as a nodeset. A run that no way brings to a judged point fails. The run folder keeps the judged deck as run.sp, its output as run.log and run.err, and the way it took in dcop.txt.

The startup bench (benches/startup.sp) powers fdota up from zero in unity-gain feedback at VCM, with the load of the op bench, to find a second stable state of the bias or the CM loop, which the benches that start Newton from nodesets would not see. Its control section begins with an op at the full supply, from the dc values of sources written as `dc {vdd} pwl(...)`, and then runs three transients from zero (`uic`):

| case | VDD | IBIAS | VCM | tran, TMAX |
|---|---|---|---|---|
| fast | 0 to 1 us | 0 to 1 us | 0 to 1 us | 22 us, 100 ns |
| slow | 0 to 100 us | 0 to 100 us | 0 to 100 us | 121 us, 1 us |
| late | 0 to 1 us | 5 to 6 us | 10 to 11 us | 32 us, 100 ns |

Each transient prints the least and greatest output CM minus VCM (startup_cm_mv) and differential output minus that of the op (startup_dm_mv) over the microsecond that begins 20 us after the last source has arrived, and its peak supply current (idd_peak_ua). The own rows startup_output_cm and startup_output_dm hold the two errors within 20 and 10 mV at every corner and crossing. The deck has no nodesets, because under `uic` ngspice starts a transient from them, and a transient whose first point lies more than 1 mV from zero at OUTP, OUTN and IBIAS together prints an error line, which voids the run. Without nodesets, Newton on the extracted cell carries an xhigh_po body out of range at ss_cold, so the op starts with gmin stepping (`.option noopiter`). The deck uses KLU, which takes about 10 CPU-seconds per corner against 33 with the default solver at tt, with the peak currents within 0.7% and the errors within 0.03 mV of that solver's. The transients' plots are named from `$curplot`, because a script that runs the deck may insert plots of its own. tests/startup.test runs the deck on a stand-in cell whose errors and supply current are known by hand. The figures at every corner are in the fdota datasheet, section "Start-up".

### Linear swing and input common-mode range

Two targets rerun a bench's sign-off decks on the extracted layout at every corner and crossing. Each rerun's operating point is judged by benches/fdota.judge with the supply of the sign-off run (benches/rerun.tcl), and the figures are in the fdota datasheet, sections "Linear swing" and "Input common-mode range".

```
make swing-ends                 # SWING_CORNERS="ss ss_cold" for fewer corners
make icmr ICMR_JOBS=3           # ICMR_CORNERS for fewer corners, ICMR_JOBS ngspice runs at once
```

`make swing-ends` runs `signoff sim signoff/ota.toml swing --corner C` and reruns that deck with the outputs and inputs written out (benches/swing_ends.tcl). The linear swing is the range of differential output over which the gain along the bench's ramp, read over chords of 20 mV of output, stays above the 60 dB of the dc_gain row. The rerun integrates by Gear's method, because under the trapezoidal rule the inputs ring by about 0.1 mV from one time point to the next at ff, and a chord reads that as a gain below 60 dB where the ramp holds more than 4000. Its vd_max therefore lies up to 6 mV from that of the sign-off run. The figures are written to build/swing_ends/ends.txt.

`make icmr` runs the op bench at every corner, then reruns the deck of each listed corner with the same DC shift on both feedback sources (VFBP and VFBN), so the inputs move against the outputs while the CMFB holds the outputs at VCM (benches/icmr.tcl). The shift is stepped from zero in 50 mV steps each way, then in 5 mV steps from the last point that held, and each point starts Newton from every node of the point before it. The input pair, the tail and both cascodes are found from the nets of their channel terminals, so the extracted cell's renumbered devices are found as well. Their saturation (|VDS| of at least the model's VDSAT) is what the tool measures, and every other rule of the judge applies to each point as dcop.tcl applies it. Each end of the range is one of the following:

| end | where | read at |
|---|---|---|
| saturation | a device of the pair, tail or cascodes falls below its VDSAT | the input common mode at which its margin crosses zero between the last two points |
| judge | the point breaks another rule of the judge first, such as the output common mode more than 50 mV from VCM | the last point that held, with the rule printed on a line of its own |
| rail | the next step would take the inputs past a rail | the last point that held |

Each end names the device of the pair, tail or cascodes that leaves saturation first there, or at a judge or rail end the one with the least margin, and its margin at the last point that held. A step that gives no operating point at all (an ngspice error, a node past the rails or the transient op) ends the run with exit 2, and the last run folder is kept. The figures are written to build/icmr/icmr.txt, and the points of each corner to build/icmr/CORNER/points.txt. tests/icmr.test runs the tool on a stand-in whose devices leave saturation at known input common modes, in both orders at each end, and on missing and garbled inputs.

## Repository

| path | contents |
|---|---|
| `bin/bidgm`, `lib/bidgm/` | the command and its Tcl package |
| `tech/` | device names, model library and lookup-table sweeps of sky130A |
| `cells/` | netlist templates of `fdota_core` and `fdota` (hand sizes), and the hand cell's sizes as a .par |
| `xschem/` | schematics and symbols written by `bidgm sch` from build/ota.par |
| `layout/` | the Magic Tcl floorplan that `bidgm layout` drives, and the picture script |
| `lef/` | the LEF abstract of `fdota`, written by `bidgm layout` |
| `benches/` | ngspice testbenches |
| `models/` | the Verilog-A model of `fdota`, its generator and its check |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `spec/` | hand values that the method checks compare with |
| `doc/` | datasheet of `fdota` with its figures and their script, sizing note and design-review table |
| `tests/` | tcltest suites and their cases |
