ROOT := $(CURDIR)
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG := signoff/sc_integrator.toml
CELLS := cap_array bootsw clkgen ota_fc
LAYOUTS := $(CELLS) sc_integrator
CORNERS := tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
TABLE_KINDS := nfet_10 pfet_20 nfet_1.5 pfet_5
TABLES := $(foreach corner,$(CORNERS),$(TABLE_KINDS:%=build/gmid/$(corner)/%.csv))
TABLE_INPUTS := gmid/tables.tcl lib/rawfile.tcl signoff/sc_integrator.limits.toml
TABLE_LENGTHS := 0.15 0.25 0.5 1 2
PYTHON ?= $(or $(PYTHON_EXE),python3)
SWEEP = PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) tclsh gmid/tables.tcl

.PHONY: all layout tables ota pictures plots test drc lvs pex guard-ring signoff sim mc crossings clean

all: layout

layout: $(LAYOUTS:%=build/gds/%.gds)

# each script writes into an empty folder, so no stale .mag is read back
build/gds/%.gds: layout/%.tcl $(wildcard lib/*.tcl)
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$* build/gds
	cd build/layout/$* && ROOT=$(ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(ROOT)/layout/$*.tcl < /dev/null > magic.log 2>&1
	test -s $@ || { cat build/layout/$*/magic.log; exit 1; }

# the OTA's script reads every size from the committed netlist, and the
# integrator reads the cells' GDS
build/gds/ota_fc.gds: design/ota_fc.spice
build/gds/sc_integrator.gds: $(CELLS:%=build/gds/%.gds)

tables: $(TABLES)

# the sizer's finger widths, then the triode bias devices at their own width and length
build/gmid/%/nfet_10.csv: $(TABLE_INPUTS)
	$(SWEEP) $* nfet 10 $@ $(TABLE_LENGTHS)

build/gmid/%/pfet_20.csv: $(TABLE_INPUTS)
	$(SWEEP) $* pfet 20 $@ $(TABLE_LENGTHS)

build/gmid/%/nfet_1.5.csv: $(TABLE_INPUTS)
	$(SWEEP) $* nfet 1.5 $@ 2

build/gmid/%/pfet_5.csv: $(TABLE_INPUTS)
	$(SWEEP) $* pfet 5 $@ 2

# the sizer writes into build/ota, and the committed copies must match it
OTA_ARGUMENTS := -fclk 10meg -settle 1e-3 -cload from_coeff
build/ota/ota_fc.spice build/ota/ota_fc.predict build/ota/ota_fc.gain &: $(TABLES) ricstray.tcl lib/ota_sizer.tcl lib/gmid.tcl lib/units.tcl
	mkdir -p build/ota
	tclsh ricstray.tcl ota $(OTA_ARGUMENTS) -out build/ota > build/ota/ota.log

ota: build/ota/ota_fc.spice
	cmp build/ota/ota_fc.spice design/ota_fc.spice
	cmp build/ota/ota_fc.predict design/ota_fc.predict
	cmp build/ota/ota_fc.gain design/ota_fc.gain

test:
	tclsh tests/all.tcl

# the checks judge what is built, so every layout comes first
drc lvs pex: layout
	signoff run $(CONFIG) --only $@

# the guard ring round the summing node, by KLayout's Python
guard-ring: build/gds/sc_integrator.gds
	$(PYTHON) checks/guard_ring.py build/gds/sc_integrator.gds

signoff: layout build/ota/ota_fc.spice
	signoff run $(CONFIG)

# every bench at the corners of one process, and the coefficient over mismatch
BENCHES := array ron stress coeff settle reset swing clock ota_dc
SIM_CORNERS_tt := tt tt_cold tt_hot
SIM_CORNERS_ss := ss_cold ss_hot
SIM_CORNERS_ff := ff_cold ff_hot
CORNER ?= tt
N ?= 40

# both are checked before anything is built
ifneq ($(filter sim,$(MAKECMDGOALS)),)
ifneq ($(words $(CORNER)),1)
$(error make sim: CORNER must be tt, ss or ff, not '$(CORNER)')
endif
ifeq ($(filter $(CORNER),tt ss ff),)
$(error make sim: CORNER must be tt, ss or ff, not '$(CORNER)')
endif
endif
ifneq ($(filter mc,$(MAKECMDGOALS)),)
ifeq ($(shell echo '$(N)' | grep -Ex '[1-9][0-9]*'),)
$(error make mc: N must be a positive whole number, not '$(N)')
endif
endif

# signoff sim exits 1 on a missed row as well, so a run counts as failed only
# where a row of its table was not measured
sim: layout build/ota/ota_fc.spice
	for bench in $(BENCHES); do \
		for corner in $(SIM_CORNERS_$(CORNER)); do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0; \
			table=build/signoff/sc_integrator.sim.$$bench/spec/table.md; \
			test -s $$table && ! grep -q 'not measured' $$table || \
				{ echo "make sim: $$bench at $$corner gave no figure"; exit 1; }; \
		done; \
	done

mc: layout build/ota/ota_fc.spice
	signoff sim $(CONFIG) coeff --corner tt --samples $(N); \
	tclsh benches/mc_spread.tcl build/signoff/sc_integrator.sim.coeff/spec/coeff $(N)

# datasheet pictures, committed with this generator
PICTURES := cap_array bootsw clkgen ota_fc sc_integrator
pictures: layout
	for cell in $(PICTURES); do \
		$(PYTHON) layout/picture.py build/gds/$$cell.gds doc/$$cell.png || exit 1; \
	done

# the settling of both steps at the worst corner, committed with this generator
PLOT_CORNER := ss_hot
plots: layout build/ota/ota_fc.spice
	signoff sim $(CONFIG) settle --corner $(PLOT_CORNER); \
	tclsh doc/settle_plot.tcl build/signoff/sc_integrator.sim.settle/spec/settle/$(PLOT_CORNER) doc/settle_$(PLOT_CORNER).png

# the shortest bench of each block at the crossing corners, outside CI
CROSSINGS := ss_cold_caplow ff_cold_caphigh ss_hot_lowvdd ff_hot_lowvdd ss_cold_lowvdd
crossings: layout
	for bench in ron stress stress_lag clock coeff_crossing; do \
		for corner in $(CROSSINGS); do \
			signoff sim signoff/crossings.toml $$bench --corner $$corner || exit 1; \
		done; \
	done

clean:
	rm -rf build
