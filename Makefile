PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout signoff check clean

all: layout signoff

layout: build/gds/fdota.gds

# One Magic run per cell, into a scratch folder, so a failed run leaves the last GDS in place.
build/gds/fdota.gds build/gds/fdota_core.gds: $(wildcard layout/*.tcl) cells/fdota_core.spice
	rm -rf build/gds.new && mkdir -p build/gds.new build/gds
	cd build/gds.new && for cell in fdota_core fdota; do \
	    LAYOUT_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/fdota.tcl </dev/null || exit 1; \
	    test -s $$cell.gds || { echo "layout: Magic wrote no $$cell.gds" >&2; exit 1; }; \
	done
	mv build/gds.new/fdota_core.gds build/gds.new/fdota.gds build/gds/
	rm -rf build/gds.new

signoff: layout
	signoff run signoff/ota.toml

check: layout
	tclsh tests/all.tcl
	mkdir -p build/check
	signoff sim signoff/ota.toml ac --corner tt > build/check/ac_tt.txt
	signoff sim signoff/ota.toml loop --corner tt > build/check/loop_tt.txt
	bin/bidgm crosscheck -ac build/check/ac_tt.txt -loop build/check/loop_tt.txt \
	    -hand spec/fdota_hand.txt -pending signoff/pending

clean:
	rm -rf build

# Device operating points behind the sizing note, e.g. make opinfo CORNER=ss
CORNER ?= tt
PROCESS_tt := tt 1.8 27
PROCESS_ss := ss 1.62 125
PROCESS_ff := ff 1.98 -40
PROCESS_sf := sf 1.8 27
PROCESS_fs := fs 1.8 27

.PHONY: opinfo
opinfo:
	@test -n "$(PROCESS_$(CORNER))" || { echo "opinfo: unknown corner '$(CORNER)'"; exit 2; }
	mkdir -p build/opinfo/$(CORNER)
	set -- $(PROCESS_$(CORNER)); { \
	  echo "* opinfo at $(CORNER)"; \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$1"; \
	  echo ".param vdd=$$2"; echo ".temp $$3"; \
	  echo ".include $(CURDIR)/cells/fdota_core.spice"; \
	  sed 1d benches/opinfo.sp; } > build/opinfo/$(CORNER)/run.sp
	cd build/opinfo/$(CORNER) && ngspice -b run.sp > run.log 2>&1
	sed -n '/^device /,/^nodes /p' build/opinfo/$(CORNER)/run.log

# Output noise by device group on the schematic, e.g. make noise-split CORNER=ss
.PHONY: noise-split
noise-split:
	mkdir -p build/noise_split
	signoff sim signoff/ota.toml noise_split --corner $(CORNER) --schematic > build/noise_split/$(CORNER).new \
	    || { cat build/noise_split/$(CORNER).new; rm -f build/noise_split/$(CORNER).new; exit 1; }
	grep -q '^noise_split $(CORNER): .*total_uv2=' build/noise_split/$(CORNER).new \
	    || { echo "noise-split: signoff printed no figures for $(CORNER)" >&2; rm -f build/noise_split/$(CORNER).new; exit 1; }
	mv build/noise_split/$(CORNER).new build/noise_split/$(CORNER).txt
	sed -n 's/^noise_split $(CORNER): //p' build/noise_split/$(CORNER).txt | tr ',' '\n' | sed 's/^ *//; s/=/ = /'
