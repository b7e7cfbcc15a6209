# Tools on PATH: tclsh, ngspice, magic, netgen, klayout and signoff
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SKY130_SIZES := design/sky130/strongarm_boosted.sizes.tcl
SKY130_NETLIST := build/sky130/strongarm_boosted.spice
SKY130_GDS := build/sky130/strongarm_boosted.gds

.PHONY: all tables gmid-report netlist layout signoff test unit
.DELETE_ON_ERROR:

all: tables signoff

# GM/ID TABLES
# One ngspice run of one thread for each table and each AVT fit, as many at once as there are cores
JOBS ?= $(shell nproc)
GMID_SOURCES := gmid/sweep.tcl gmid/mismatch.tcl gmid/table.tcl sizer/ngspice.tcl sizer/sizes.tcl emit/netlist.tcl \
	benches/run.tcl $(wildcard kits/*.tcl) $(wildcard signoff/*.limits.toml)

# An empty list would make the default goal, so it fails here
tables:
	tables=$$(tclsh gmid/sweep.tcl targets) && fits=$$(tclsh gmid/mismatch.tcl targets) \
		&& test -n "$$tables" && test -n "$$fits" \
		&& $(MAKE) --no-print-directory -j$(JOBS) $$tables $$fits

build/gmid/%.tsv: $(GMID_SOURCES)
	tclsh gmid/sweep.tcl table $@

build/gmid/%.avt: $(GMID_SOURCES)
	tclsh gmid/mismatch.tcl fit $@

# Characteristic figures of every device at tt, for doc/gmid.md
gmid-report: tables
	tclsh gmid/report.tcl > build/gmid/report.md
	cat build/gmid/report.md

# NETLISTS
netlist: $(SKY130_NETLIST)

$(SKY130_NETLIST): $(SKY130_SIZES) emit/netlist.tcl sizer/sizes.tcl kits/sky130.tcl
	tclsh emit/netlist.tcl $(SKY130_SIZES) boosted $@

# LAYOUT
layout: $(SKY130_GDS)

$(SKY130_GDS): $(SKY130_SIZES) layout/generate.tcl sizer/sizes.tcl kits/sky130.tcl
	mkdir -p build/sky130
	LAYOUT_SIZES=$(SKY130_SIZES) LAYOUT_VARIANT=boosted LAYOUT_GDS=$@ \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/generate.tcl > build/sky130/layout.log 2>&1 \
		|| { tail -20 build/sky130/layout.log; exit 1; }
	test -s $@

# SIGNOFF
# Both kits run even when the first fails, so that CI prints both verdicts.
signoff: netlist layout
	mkdir -p build; status=0; \
	for kit in sky130 sg13g2; do \
		signoff run signoff/$$kit.toml > build/signoff-$$kit.txt 2>&1 || status=1; \
		cat build/signoff-$$kit.txt; \
	done; \
	exit $$status

# TESTS
unit: tables
	tclsh tests/run.tcl

test: unit signoff
