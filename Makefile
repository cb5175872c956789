PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all lut size predict layout layout-picture datasheet-figures schematics signoff check hotgain clean bench-lut bench-size

all: layout signoff

layout: build/gds/fdota.gds

# bidgm layout draws both cells in a scratch folder and moves them in only when both are clean.
build/gds/fdota.gds build/gds/fdota_core.gds build/lef/fdota.lef: build/ota.par lib/bidgm/layout.tcl \
                                                              $(wildcard layout/*.tcl) cells/fdota_core.spice
	bin/bidgm layout ota -style centroid -par build/ota.par -out build

# The layout picture in doc/fdota_sizing.md.
layout-picture: build/gds/fdota.gds
	$${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module} layout/picture.py build/gds/fdota.gds fdota doc/fdota_layout.png 1000

# The datasheet's Bode plot and offset histogram, from the last sign-off run.
datasheet-figures:
	tclsh doc/figures.tcl build/signoff/ota/spec doc

# LOOKUP TABLES
LUT_ARGS := -dev {nfet_01v8 pfet_01v8} -L {0.5 1 2} -corners {tt ss ff sf fs}

lut: build/lut/stamp

# -replace writes every table anew from the sources above, even over tables of an older grid.
build/lut/stamp: bin/bidgm lib/bidgm/lut.tcl lib/bidgm/limits.tcl tech/sky130.tcl signoff/ota.limits.toml
	bin/bidgm lut build $(LUT_ARGS) -switch -replace
	touch $@

# The full table of the lut build command, timed; it writes apart from build/lut.
bench-lut:
	rm -rf build/bench-lut
	bash -c 'TIMEFORMAT="bench-lut: %R s wall, %U s user and %S s system CPU"; \
	    time bin/bidgm lut build $(LUT_ARGS) -switch -dir build/bench-lut'

# SIZING
size: build/ota.par

build/ota.par: build/lut/stamp spec/ctia_ota.tcl lib/bidgm/size_fdota.tcl lib/bidgm/lut.tcl \
               lib/bidgm/worst.tcl cells/fdota_core.spice signoff/ota.limits.toml
	bin/bidgm size fdota -spec spec/ctia_ota.tcl -out build/ota.par

bench-size: lut
	rm -rf build/bench-size
	bash -c 'TIMEFORMAT="bench-size: %R s wall, %U s user and %S s system CPU"; \
	    time bin/bidgm size fdota -spec spec/ctia_ota.tcl -out build/bench-size/ota.par'

# PREDICTIONS
# The forward table reads come first and stand alone, so that a broken read is named even when
# sizing cannot run on it; then the .par is compared with ngspice at each of its corners.
predict: lut
	bin/bidgm predict -only forward
	$(MAKE) --no-print-directory size
	bin/bidgm predict -only block -par build/ota.par -pending signoff/pending

# SCHEMATICS
# xschem views of the tool-sized cell, with the netlists that sign-off holds the layout to and a
# picture of each. `bin/bidgm sch build/ota.par` rewrites the committed views in xschem/.
schematics: build/xschem/stamp

build/xschem/stamp: bin/bidgm lib/bidgm/schematic.tcl lib/bidgm/size_fdota.tcl build/ota.par \
                    cells/fdota_core.spice $(wildcard benches/*.sp) benches/noise_split.tcl
	bin/bidgm sch build/ota.par -out build/xschem -netlist -svg
	tclsh benches/noise_split.tcl benches/noise_split.sp build/xschem/fdota_core.spice build/xschem/noise_split.spice
	touch $@

signoff: layout schematics
	signoff run signoff/ota.toml

check: layout lut size schematics
	tclsh tests/all.tcl
	bin/bidgm antenna -gds build/gds/fdota_core.gds -cell fdota_core
	bin/bidgm antenna -gds build/gds/fdota.gds -cell fdota
	bin/bidgm guard -gds build/gds/fdota_core.gds -cell fdota_core -pending signoff/pending
	bin/bidgm guard -gds build/gds/fdota.gds -cell fdota -pending signoff/pending
	mkdir -p build/check
	signoff sim signoff/ota.toml ac --corner tt > build/check/ac_tt.txt
	signoff sim signoff/ota.toml loop --corner tt > build/check/loop_tt.txt
	$(MAKE) --no-print-directory hotgain
	bin/bidgm crosscheck -ac build/check/ac_tt.txt -loop build/check/loop_tt.txt \
	    -hot build/hotgain/gain.txt -hand spec/fdota_tool_hand.txt -pending signoff/pending

clean:
	rm -rf build

# VERILOG-A MODEL
# `make va` writes models/fdota.va from the tt figures of the last sign-off run. va-check
# compiles the committed model and runs it in the ac, loop, op and swing set-ups against the
# figures of the last sign-off run (10% allowed).
SIGNOFF_SPEC := build/signoff/ota/spec

.PHONY: va va-check
va:
	tclsh models/fdota_va.tcl $(SIGNOFF_SPEC) models/fdota.va
	$(MAKE) --no-print-directory build/models/fdota.osdi

build/models/fdota.osdi: models/fdota.va
	mkdir -p build/models
	openvaf models/fdota.va -o build/models/fdota.osdi.new || { rm -f build/models/fdota.osdi.new; exit 1; }
	mv build/models/fdota.osdi.new build/models/fdota.osdi

va-check: build/models/fdota.osdi
	tclsh models/va_check.tcl -spec $(SIGNOFF_SPEC) -osdi build/models/fdota.osdi -out build/va

# DC gain at 125 C with the sense resistors shortened by their temperature coefficient,
# which ngspice does not apply to the xhigh_po body. Each corner's signoff deck is rerun as
# it is (plain) and shortened (hotgain).
HOT_CORNERS := ss ss_low_rc

hotgain: layout
	mkdir -p build/hotgain
	for corner in $(HOT_CORNERS); do \
	    signoff sim signoff/ota.toml ac --corner $$corner > build/hotgain/$$corner.signoff.txt || exit 1; \
	    tclsh benches/hotgain.tcl build/signoff/ota.sim.ac $$corner build/hotgain/$$corner || exit 1; \
	done > build/hotgain/gain.txt.new
	mv build/hotgain/gain.txt.new build/hotgain/gain.txt
	cat build/hotgain/gain.txt

# A deck of fdota_core outside sign-off, run and judged by benches/dcop.tcl in a folder of its
# own as sign-off runs a command bench: $(call judged_run,NAME,FOLDER,JUDGE,DECK). The folder
# takes a copy of the cells, the corner's header and the kit's hsa mode, and keeps the judged
# deck as run.sp with its log as run.log.
define judged_run
	cp $(CELLS) $(2)/cells.spice
	set -- $(PROCESS_$(CORNER)); printf '* $(1) at $(CORNER)\n.lib %s %s\n.param vdd=%s\n.temp %s\n' \
	    $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$1 $$2 $$3 > $(2)/header.spice
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > $(2)/.spiceinit
	set -- $(PROCESS_$(CORNER)); SIGNOFF_HEADER=$(2)/header.spice SIGNOFF_NETLIST=$(2)/cells.spice \
	    SIGNOFF_DIR=$(2) SIGNOFF_VDD=$$2 tclsh benches/dcop.tcl $(3) $(4) > $(2)/dcop.out 2> $(2)/dcop.err \
	    || { echo "$(1): $$(sed -n '1{s/^dcop: //;p;}' $(2)/dcop.err), see the logs in $(2)" >&2; exit 1; }
endef

# Device operating points behind the sizing note, e.g. make opinfo CORNER=ss. CELLS names
# another netlist of fdota_core, such as the tool-sized schematic in build/xschem. The
# crossings at 1.62 V of signoff/ota.toml run under their own names with nominal passives.
# The table is printed only when benches/fdota.judge holds the op that it lists.
CORNER ?= tt
CELLS ?= cells/fdota_core.spice
PROCESS_tt := tt 1.8 27
PROCESS_ss := ss 1.62 125
PROCESS_ff := ff 1.98 -40
PROCESS_sf := sf 1.8 27
PROCESS_fs := fs 1.8 27
PROCESS_ss_cold := ss 1.62 -40
PROCESS_ff_hot_low := ff 1.62 125
PROCESS_sf_low_cold := sf 1.62 -40
PROCESS_sf_low_hot := sf 1.62 125
PROCESS_fs_low_cold := fs 1.62 -40
PROCESS_fs_low_hot := fs 1.62 125

.PHONY: opinfo
opinfo:
	@test -n "$(PROCESS_$(CORNER))" || { echo "opinfo: unknown corner '$(CORNER)'"; exit 2; }
	@test -r "$(CELLS)" || { echo "opinfo: cannot read $(CELLS)"; exit 2; }
	rm -rf build/opinfo/$(CORNER) && mkdir -p build/opinfo/$(CORNER)
	$(call judged_run,opinfo,build/opinfo/$(CORNER),benches/fdota.judge,benches/opinfo.sp)
	@grep -q '^nodes ' build/opinfo/$(CORNER)/run.log \
	    || { echo "opinfo: ngspice printed no operating point, see build/opinfo/$(CORNER)/run.log" >&2; exit 1; }
	sed -n '/^device /,/^nodes /p' build/opinfo/$(CORNER)/run.log

# Output noise by device group on the schematic, e.g. make noise-split CORNER=ss
.PHONY: noise-split
noise-split: schematics
	mkdir -p build/noise_split
	signoff sim signoff/ota.toml noise_split --corner $(CORNER) --schematic > build/noise_split/$(CORNER).new \
	    || { cat build/noise_split/$(CORNER).new; rm -f build/noise_split/$(CORNER).new; exit 1; }
	grep -q '^noise_split $(CORNER): .*total_uv2=' build/noise_split/$(CORNER).new \
	    || { echo "noise-split: signoff printed no figures for $(CORNER)" >&2; rm -f build/noise_split/$(CORNER).new; exit 1; }
	mv build/noise_split/$(CORNER).new build/noise_split/$(CORNER).txt
	sed -n 's/^noise_split $(CORNER): //p' build/noise_split/$(CORNER).txt | tr ',' '\n' | sed 's/^ *//; s/=/ = /'

# Common-mode loop crossing as in the loop bench, then with IBIAS, the input common mode and
# both held at AC ground, e.g. make cm-split CORNER=tt CELLS=build/xschem/fdota_core.spice.
# The corner's .lib section keeps the MiM and resistors nominal, unlike sign-off's ss and ff.
# benches/cmsplit.judge holds each of the four copies to the rules of benches/fdota.judge.
CM_SPLIT_FIGURES := cm_ugf_mhz cm_pm_deg cm_ugf_ibias_held_mhz cm_ugf_inputs_held_mhz cm_ugf_both_held_mhz \
                    alpha tail_over_out ibias_over_out ibias_phase_deg vbp_over_out vbp_phase_deg

.PHONY: cm-split
cm-split:
	@test -n "$(PROCESS_$(CORNER))" || { echo "cm-split: unknown corner '$(CORNER)'" >&2; exit 2; }
	@test -r "$(CELLS)" || { echo "cm-split: cannot read $(CELLS)" >&2; exit 2; }
	rm -rf build/cm_split/$(CORNER).new && mkdir -p build/cm_split/$(CORNER).new
	$(call judged_run,cm-split,build/cm_split/$(CORNER).new,benches/cmsplit.judge,benches/cmsplit.sp)
	@for figure in $(CM_SPLIT_FIGURES); do \
	    test "$$(grep -cE "^$$figure = -?[0-9]" build/cm_split/$(CORNER).new/run.log)" = 1 \
	        || { echo "cm-split: ngspice printed no single $$figure, see build/cm_split/$(CORNER).new/run.log" >&2; exit 1; }; \
	done
	rm -rf build/cm_split/$(CORNER) && mv build/cm_split/$(CORNER).new build/cm_split/$(CORNER)
	@grep -E '^($(shell echo $(CM_SPLIT_FIGURES) | tr ' ' '|')) = ' build/cm_split/$(CORNER)/run.log

# The five corners of the specification and the twelve crossings of signoff/ota.toml
ALL_CORNERS := tt ss ff sf fs ss_cold ff_hot_low ss_low_rc ff_high_rc sf_low_cold sf_low_hot \
               sf_high_cold sf_high_hot fs_low_cold fs_low_hot fs_high_cold fs_high_hot

# Output ends and linear range of the swing bench on the extracted layout at every corner and
# crossing, e.g. make swing-ends SWING_CORNERS="ss ss_cold" for fewer. Each corner's signoff
# deck is rerun with its waveforms kept (benches/swing_ends.tcl).
SWING_CORNERS ?= $(ALL_CORNERS)

.PHONY: swing-ends
swing-ends: layout schematics
	mkdir -p build/swing_ends
	for corner in $(SWING_CORNERS); do \
	    signoff sim signoff/ota.toml swing --corner $$corner > build/swing_ends/$$corner.signoff.txt || exit 1; \
	    tclsh benches/swing_ends.tcl build/signoff/ota.sim.swing $$corner build/swing_ends/$$corner || exit 1; \
	done > build/swing_ends/ends.txt.new
	mv build/swing_ends/ends.txt.new build/swing_ends/ends.txt
	cat build/swing_ends/ends.txt

# Input common-mode range of the extracted layout at every corner and crossing, e.g.
# make icmr ICMR_CORNERS="tt ss" ICMR_JOBS=3. The op bench runs at every corner, and each listed
# corner's deck is rerun with its feedback sources stepped (benches/icmr.tcl). ICMR_JOBS is the
# number of ngspice runs at once.
ICMR_CORNERS ?= $(ALL_CORNERS)
ICMR_JOBS ?= 1

.PHONY: icmr
icmr: layout schematics
	mkdir -p build/icmr
	rm -f build/icmr/*.txt.new
	signoff sim signoff/ota.toml op -j $(ICMR_JOBS) > build/icmr/signoff.txt \
	    || { cat build/icmr/signoff.txt; exit 1; }
	printf '%s\n' $(ICMR_CORNERS) | xargs -P $(ICMR_JOBS) -I @ \
	    sh -c 'tclsh benches/icmr.tcl build/signoff/ota.sim.op @ build/icmr/@ > build/icmr/@.txt.new'
	for corner in $(ICMR_CORNERS); do cat build/icmr/$$corner.txt.new || exit 1; done > build/icmr/icmr.txt.new
	mv build/icmr/icmr.txt.new build/icmr/icmr.txt
	rm -f build/icmr/*.txt.new
	cat build/icmr/icmr.txt

# Output noise of the extracted layout by transistor gate net and by wiring net, e.g.
# make noise-layout CORNER=tt (benches/noise_layout.tcl).
.PHONY: noise-layout
noise-layout: layout schematics
	mkdir -p build/noise_layout
	signoff sim signoff/ota.toml noise --corner $(CORNER) > build/noise_layout/$(CORNER).signoff.txt \
	    || { cat build/noise_layout/$(CORNER).signoff.txt; exit 1; }
	tclsh benches/noise_layout.tcl build/signoff/ota.sim.noise $(CORNER) build/noise_layout/$(CORNER) \
	    > build/noise_layout/$(CORNER).txt.new
	mv build/noise_layout/$(CORNER).txt.new build/noise_layout/$(CORNER).txt
	cat build/noise_layout/$(CORNER).txt
