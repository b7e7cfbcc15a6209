# Tools on PATH: tclsh, ngspice, magic, netgen, klayout and signoff
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SKY130_SIZES := design/sky130/strongarm_boosted.sizes.tcl
SKY130_NETLIST := build/sky130/strongarm_boosted.spice
SKY130_GDS := build/sky130/strongarm_boosted.gds
SG13G2_SIZES := design/sg13g2/strongarm_boosted.sizes.tcl
SG13G2_NETLIST := build/sg13g2/strongarm_boosted.spice

.PHONY: all tables gmid-report netlist layout signoff test unit predictions
.DELETE_ON_ERROR:

# KLayout's Python: the environment's PYTHON_EXE where it is set, else the first python3 on PATH. .ci/run checks that
# it imports klayout.
PYTHON_EXE ?= python3
export PYTHON_EXE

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

# SIZING
# make size writes the committed sizes. CI builds them again under build/, and signoff's [[rebuilt]] holds the
# committed file equal to that one. The engine's ngspice runs are part of the build, within 5 CPU-minutes.
# The SG13G2 engine borrows the wiring of the committed SKY130 cell, so it reads that file.
# The rebuild of CI leaves out the Monte Carlo and fault runs of the written design, which feed only the engine's
# report and took more than half of its time. make size and make study run them.
SKY130_SIZED := build/sky130/size/strongarm_boosted.sizes.tcl
SG13G2_SIZED := build/sg13g2/size/strongarm_boosted.sizes.tcl
ENGINE_FLAGS ?= --no-written-runs
.PHONY: size sized sized-sky130 sized-sg13g2

size study: ENGINE_FLAGS =

size: sized
	cp $(SKY130_SIZED) $(SKY130_SIZES)
	cp $(SG13G2_SIZED) $(SG13G2_SIZES)

sized: sized-sky130 sized-sg13g2

sized-sky130: tables
	mkdir -p build/sky130/size
	tclsh sizer/engine.tcl size sky130 $(SKY130_SIZED) build/sky130/size/report.md build/sky130/engine $(ENGINE_FLAGS)

sized-sg13g2: tables
	mkdir -p build/sg13g2/size
	tclsh sizer/engine.tcl size sg13g2 $(SG13G2_SIZED) build/sg13g2/size/report.md build/sg13g2/engine $(ENGINE_FLAGS)

# NETLISTS
netlist: $(SKY130_NETLIST) $(SG13G2_NETLIST)

$(SKY130_NETLIST): $(SKY130_SIZES) emit/netlist.tcl sizer/sizes.tcl kits/sky130.tcl
	tclsh emit/netlist.tcl $(SKY130_SIZES) boosted $@

$(SG13G2_NETLIST): $(SG13G2_SIZES) emit/netlist.tcl sizer/sizes.tcl kits/sg13g2.tcl
	tclsh emit/netlist.tcl $(SG13G2_SIZES) boosted $@

# LAYOUT
# layout/generate.tcl sources the other parts of the generator
LAYOUT_SOURCES := $(wildcard layout/*.tcl) sizer/sizes.tcl kits/sky130.tcl

layout: $(SKY130_GDS)

$(SKY130_GDS): $(SKY130_SIZES) $(LAYOUT_SOURCES)
	mkdir -p build/sky130
	LAYOUT_SIZES=$(SKY130_SIZES) LAYOUT_VARIANT=boosted LAYOUT_GDS=$@ \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/generate.tcl > build/sky130/layout.log 2>&1 \
		|| { tail -20 build/sky130/layout.log; exit 1; }
	test -s $@

# LAYOUT CHECK
# The check reads the GDS and the committed crossing windows, never the generator's own records. The generator writes
# the windows beside the GDS, make windows copies them to the committed file, and signoff's [[rebuilt]] holds the two
# equal.
SKY130_WINDOWS := design/sky130/strongarm_boosted.windows
.PHONY: layout-check windows

layout-check: $(SKY130_GDS)
	$(PYTHON_EXE) layout/check_layout.py --kit sky130 $(SKY130_GDS) $(SKY130_WINDOWS)

windows: $(SKY130_GDS)
	cp build/sky130/strongarm_boosted.windows $(SKY130_WINDOWS)

# WIRING
# Run outside CI; sizer/wiring/sky130.tsv is committed. The variants go one at a time, because signoff extract
# writes every cell to build/extracted/. The first cell, sized by hand, is a variant too, and the engine's own
# cell is not, so that the table that the engine reads never depends on what it wrote.
.PHONY: wiring
WIRING_SIZES := $(sort $(wildcard sizer/wiring/sky130/*.sizes.tcl)) design/sky130/attempts/first.sizes.tcl

wiring: $(LAYOUT_SOURCES)
	rm -rf build/wiring/sky130
	for sizes in $(WIRING_SIZES); do \
		folder=build/wiring/sky130/$$(basename $$sizes .sizes.tcl); mkdir -p $$folder; \
		LAYOUT_SIZES=$$sizes LAYOUT_VARIANT=boosted LAYOUT_GDS=$$folder/strongarm_boosted.gds \
			magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/generate.tcl > $$folder/layout.log 2>&1 \
			|| { tail -20 $$folder/layout.log; exit 1; }; \
		tclsh sizer/wiring.tcl measure $$sizes $$folder > /dev/null || exit 1; \
	done
	tclsh sizer/wiring.tcl fit sky130 build/wiring/sky130 $(WIRING_SIZES)

# BUDGETS
# The committed cell drawn, extracted and held against the kit's wiring budgets, those that signoff/budgets_open
# holds open excepted. It must not run beside make wiring or make energy-split, because signoff extract writes every
# cell to build/extracted/.
.PHONY: budgets
BUDGETS_FOLDER := build/budgets/strongarm_boosted

budgets: $(LAYOUT_SOURCES)
	rm -rf $(BUDGETS_FOLDER)
	mkdir -p $(BUDGETS_FOLDER)
	LAYOUT_SIZES=$(SKY130_SIZES) LAYOUT_VARIANT=boosted LAYOUT_GDS=$(BUDGETS_FOLDER)/strongarm_boosted.gds \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/generate.tcl > $(BUDGETS_FOLDER)/layout.log 2>&1 \
		|| { tail -20 $(BUDGETS_FOLDER)/layout.log; exit 1; }
	tclsh sizer/wiring.tcl measure $(SKY130_SIZES) $(BUDGETS_FOLDER) > /dev/null
	tclsh sizer/budgets.tcl check $(SKY130_SIZES) $(BUDGETS_FOLDER)/nodes.tsv --open signoff/budgets_open

# SYSTEMATIC OFFSET
# The offset bench without mismatch on the cell that make budgets extracts, at tt, ss_cold and ff_hot. The gate holds
# that drawn cell's own offset.
.PHONY: systematic

systematic: budgets
	tclsh sizer/systematic.tcl run $(BUDGETS_FOLDER)/extracted.spice build/systematic --open signoff/budgets_open

# TWIN COPIES
# The decision and energy benches at every corner on two copies of the cell that make budgets extracts, each with
# the capacitance of the twin nets LP and LN on mirrored nodes, held to the specification's limits. It stands in
# for signoff's rows of the two benches while signoff's rc extraction places that capacitance on nodes that do not
# correspond (signoff/pending). A row that signoff/pending holds may miss here.
.PHONY: twins

twins: budgets
	tclsh sizer/twins.tcl run $(BUDGETS_FOLDER)/extracted.spice build/twins --open signoff/pending

# PREDICTIONS
# The engine's models beside ngspice on the schematic and the extracted cell, for doc/predictions.md, and for SG13G2
# on the schematic alone until its layout is drawn. It runs outside CI, because the table is compared and never
# gated. JOBS sets the ngspice runs at once.
predictions: tables netlist layout
	tclsh sizer/predictions.tcl -j $(JOBS) $(SKY130_SIZES) $(SG13G2_SIZES) doc/predictions.template.md doc/predictions.md

# ENERGY SPLIT
# VDD's energy by path on the schematic and the extracted cell, and the wiring energy by group of nets, beside the
# energy model, for the committed cell and each reference cell. It runs outside CI, because the split is compared
# and never gated. The cells go one at a time, because signoff extract writes every cell to build/extracted/.
.PHONY: energy-split
SIZES ?= $(SKY130_SIZES)
CORNER ?= ff_hot
# The energy model is held against the committed cell, and the two references calibrate its crowbar share
REFERENCES ?= design/sky130/attempts/first.sizes.tcl design/sky130/attempts/wide_latch.sizes.tcl

# A reference whose name matches another cell's lands in the same folder, and the note then fails on it
energy-split: tables
	rm -rf build/energy_split
	set -e; measured=; for sizes in $(SIZES) $(REFERENCES); do \
		folder=build/energy_split/$$(basename $$sizes .sizes.tcl); \
		tclsh sizer/energy_split.tcl measure $$sizes $(CORNER) $$folder; \
		measured="$$measured $$folder/measured.tcl"; \
	done; \
	tclsh sizer/energy_note.tcl doc/energy_split.template.md doc/energy_split.md $$measured

# STUDY
# The offset study of each kit from the engine's last run and the attempt records, with the drawn SKY130 cell.
# It runs outside CI.
.PHONY: study
study: sized layout
	tclsh sizer/study.tcl write doc/offset_study.template.md doc/offset_study.md \
		build/sky130/engine/result.tcl 'design/sky130/attempts/*.record' doc/offset_study.svg \
		build/sg13g2/engine/result.tcl 'design/sg13g2/attempts/*.record' doc/offset_study_sg13g2.svg

# MONTE CARLO
# 500 offset samples of each kit at tt and ss_cold for doc/monte_carlo.md, outside CI. Each signoff sim runs JOBS
# samples at once, one folder and one ngspice thread to a sample. SKY130's runs extract the drawn cell to
# build/extracted/, so it must not run beside make budgets, make wiring or make energy-split.
.PHONY: mc-full mc-fresh
MC_FULL_CORNERS := tt ss_cold

mc-full: netlist layout
	rm -rf build/mc_full
	for kit in sky130 sg13g2; do for corner in $(MC_FULL_CORNERS); do \
		tclsh sizer/mc_full.tcl run $$kit $$corner build/mc_full/$$kit/$$corner -j $(JOBS) || exit 1; \
	done; done
	tclsh sizer/mc_full_note.tcl write doc/monte_carlo.template.md doc/monte_carlo.md build/mc_full

# The note's digests against the tree, for each kit whose row unbuilt:mc_full:KIT is off signoff/pending
mc-fresh:
	tclsh sizer/mc_full.tcl fresh doc/monte_carlo.md signoff/pending

# SIGNOFF
# Both kits run even when the first fails, so that CI prints both verdicts. signoff-run judges the sizes that the
# last make sized wrote.
.PHONY: signoff-run
signoff: sized
	$(MAKE) --no-print-directory signoff-run

signoff-run: netlist layout
	mkdir -p build; status=0; \
	for kit in sky130 sg13g2; do \
		signoff run signoff/$$kit.toml > build/signoff-$$kit.txt 2>&1 || status=1; \
		cat build/signoff-$$kit.txt; \
	done; \
	exit $$status

# TESTS
unit: tables
	tclsh tests/run.tcl

# The unit tests and the sizing run side by side, because on two cores each fills the core that the other's
# single-threaded stretches leave idle. The sizing extracts nothing. The unit tests, budgets and signoff all write
# build/extracted/, so budgets and signoff come after. make systematic and make twins each run make budgets first.
test: tables
	$(MAKE) --no-print-directory -j2 -Otarget unit sized
	$(MAKE) --no-print-directory systematic
	$(MAKE) --no-print-directory twins
	$(MAKE) --no-print-directory layout-check
	$(MAKE) --no-print-directory signoff-run
	$(MAKE) --no-print-directory mc-fresh
