PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout signoff check clean

all: layout signoff

layout: build/gds/fdota.gds

build/gds/fdota.gds build/gds/fdota_core.gds: layout/fdota.tcl $(wildcard layout/*.tcl) cells/fdota_core.spice
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/fdota.tcl </dev/null

signoff: layout
	signoff run signoff/ota.toml

clean:
	rm -rf build
