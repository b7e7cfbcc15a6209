# Tools on PATH: tclsh, ngspice, magic, netgen, klayout and signoff
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SKY130_SIZES := design/sky130/strongarm_boosted.sizes.tcl
SKY130_NETLIST := build/sky130/strongarm_boosted.spice
SKY130_GDS := build/sky130/strongarm_boosted.gds

.PHONY: all netlist layout signoff test unit
.DELETE_ON_ERROR:

all: signoff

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
unit:
	tclsh tests/run.tcl

test: unit signoff
