ROOT := $(CURDIR)
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG := signoff/sc_integrator.toml
LAYOUTS := cap_array bootsw clkgen
CORNERS := tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
TABLES := $(foreach corner,$(CORNERS),build/gmid/$(corner)/nfet.csv build/gmid/$(corner)/pfet.csv)
TABLE_INPUTS := gmid/tables.tcl lib/rawfile.tcl signoff/sc_integrator.limits.toml

.PHONY: all layout tables test drc lvs pex signoff crossings clean

all: layout

layout: $(LAYOUTS:%=build/gds/%.gds)

# each script writes into an empty folder, so no stale .mag is read back
build/gds/%.gds: layout/%.tcl $(wildcard lib/*.tcl)
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$* build/gds
	cd build/layout/$* && ROOT=$(ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(ROOT)/layout/$*.tcl < /dev/null > magic.log 2>&1
	test -s $@ || { cat build/layout/$*/magic.log; exit 1; }

tables: $(TABLES)

build/gmid/%/nfet.csv: $(TABLE_INPUTS)
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) tclsh gmid/tables.tcl $* nfet $@

build/gmid/%/pfet.csv: $(TABLE_INPUTS)
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) tclsh gmid/tables.tcl $* pfet $@

test:
	tclsh tests/all.tcl

# the checks judge what is built, so every layout comes first
drc lvs pex: layout
	signoff run $(CONFIG) --only $@

signoff: layout
	signoff run $(CONFIG)

# the shortest bench of each block at the crossing corners, outside CI
CROSSINGS := ss_cold_caplow ff_cold_caphigh ss_hot_lowvdd ff_hot_lowvdd ss_cold_lowvdd
crossings: layout
	for bench in ron stress clock; do \
		for corner in $(CROSSINGS); do \
			signoff sim signoff/crossings.toml $$bench --corner $$corner || exit 1; \
		done; \
	done

clean:
	rm -rf build
