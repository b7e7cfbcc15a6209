# jurlatchsizer

jurlatchsizer sizes comparators and gain stages for SKY130 at 1.8 V and SG13G2 at 1.2 V, and hands each block to sign-off. Its first block is the gm-boosted StrongARM comparator `strongarm_boosted`, after the comparator of "A 28 nm 2 GS/s 5-b Single-channel SAR ADC with gm-boosted StrongARM Comparator", Section III. The second is a power-gated VGA.

Every figure of the comparator is measured with CLK from an ideal pulse of 50 ps edges at a 4 ns period and 50 % duty, inputs from ideal sources and 20 fF on each output. CLK must stay low for at least 2 ns before each comparison, because a shorter reset phase can leave the previous decision on the latch. The input common mode must lie between 0.45 and 0.85 VDD, and well below that range the cell gives no decision.

## Set-up

Two commands do all of it on a fresh machine, from the project's root.

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables, sizes both comparators again under `build/`, writes the netlists, draws the layouts and runs `signoff run` on both kits |
| `make test` | builds the gm/ID tables, runs the unit tests beside the same sizing, then the budgets, the systematic offset, the layout check, sign-off and the check that the Monte Carlo note is fresh |

`make tables` alone builds the gm/ID tables and the fitted mismatch coefficients under `build/gmid/`, and `make gmid-report` prints their characteristic figures (see `doc/gmid.md`). `make size` runs the sizing engine for each kit and writes the committed sizes `design/sky130/strongarm_boosted.sizes.tcl` and `design/sg13g2/strongarm_boosted.sizes.tcl`. Sign-off holds each file equal to the one that the build has just written. That rebuild leaves out the Monte Carlo and the sizes-level fault runs of the written design, which `make size` adds to the engine's report. The SG13G2 layout is not drawn yet, so the SG13G2 engine borrows the wiring of the committed SKY130 cell from the SKY130 table, scaled by the ratio of the kits' metal capacitance per length, and `signoff run signoff/sg13g2.toml` judges the schematic. Five targets run outside CI and write committed files. `make mc-full` runs 500 mismatch samples of the offset bench for each kit at tt and ss_cold through `signoff sim`, on the extracted SKY130 cell and the SG13G2 schematic, and writes `doc/monte_carlo.md` with a histogram for each kit and corner. The note records the digests of the files that the cell comes from, and `make test` fails when one of them differs while `unbuilt:mc_full:KIT` is off `signoff/pending`. `make wiring` draws and extracts the variants in `sizer/wiring/sky130/` and fits the wiring table `sizer/wiring/sky130.tsv`, which holds the wiring between each node and each partner net, and `tclsh sizer/wiring.tcl grid sky130` sets the engine's search grid against the table's fitted ranges. `make predictions` sets the engine's models beside ngspice, for SG13G2 on the schematic alone until its layout is drawn, and writes `doc/predictions.md`, with `JOBS` ngspice runs at once. `make study` writes the offset study of both kits `doc/offset_study.md` and its plots, SG13G2's from attempts judged on the schematic. `make energy-split` splits the energy per comparison by the path that VDD feeds and the wiring energy by group of nets, on the schematic and the extracted cell, beside the energy model, for the committed cell and each reference cell, and writes `doc/energy_split.md`. `SIZES`, `REFERENCES` and `CORNER` choose other sizes files and another corner. `make budgets` draws and extracts the committed cell under `build/budgets/` and holds its wiring against the plan's node budgets, which the kit gives. A budget that `signoff/budgets_open` holds open as `budget:KIT:NODE:PARTNER` may be over, and fails once it is met, until its row goes. These are the plan's budgets, not rows of the specification, so they stay off `signoff/pending`. The same command prints, for each mirrored pair of nets and each partner, the pair's two wirings and fails where they differ by more than 0.5 % of the smaller node's wiring or 0.01 fF, unless `signoff/budgets_open` holds the row as `imbalance:KIT:NODE:PARTNER`. `make systematic` runs the offset bench without mismatch on that extracted cell at tt, ss_cold and ff_hot, and fails where the drawn cell's own offset exceeds 1.0 mV in magnitude at any of them, or where a run gives no value, unless `signoff/budgets_open` holds the corner as `systematic:KIT:CORNER`, and then fails once the corner is met. `make twins` writes two copies of that extracted cell that keep every resistor and put the capacitance of the twin nets LP and LN on nodes that mirror each other. In one copy LN's pieces move to the nodes that mirror LP's, and in the other LP's move to those that mirror LN's. It runs the decision and energy benches on both copies at every corner of the specification and fails where tdec_ps, cm_ratio or energy_fj is missing or over the specification's max in either copy, unless `signoff/pending` holds the row. It stands in for signoff's rows of those benches (see the note "Latch floorplan of the SKY130 comparator", section "Systematic offset"). `make layout-check` holds the drawn GDS against the guard ring, the dummies, the centroids of the input rows and the mirror symmetry outside the crossing windows of `design/sky130/strongarm_boosted.windows`, which `make windows` copies from the generator's output. `make test` runs all four. `tclsh sizer/budgets.tcl check SIZES NODES_TSV REFERENCE_SIZES` scales each budget by the wiring table's prediction on SIZES over the one on REFERENCE_SIZES, where that ratio is above 1.

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Tools

The project needs these tools on PATH: `tclsh` 8.6, `ngspice` 45, `magic`, `netgen`, `klayout` and `signoff`, with the kits under `$PDK_ROOT` (sky130A and ihp-sg13g2), and a Python with the klayout module as `$PYTHON_EXE` (else `python3`).

`signoff` is the project's sign-off. It judges the layouts, the extracted netlists and the benches against the locked specification in `signoff/sky130.limits.toml` and `signoff/sg13g2.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet.

## Folders

| Folder | Contents |
|---|---|
| gmid/ | the gm/ID sweeps, the table reader and interpolation, and the Pelgrom fit |
| sizer/ | the sizes file reader, the ngspice runner that every simulation shares, the engine's models with their wiring table and offset calibration points, the engine itself, the energy split that measures where the energy goes, the check of the drawn cell's wiring against the node budgets, and the benches on the twin copies of the extracted cell |
| kits/ | one Tcl file for each kit: device names, model headers, table grids, the engine's search grid and layout rules |
| emit/ | the netlist writer |
| layout/ | the Magic Tcl layout generator, and the layout check in KLayout Python |
| benches/ | ngspice decks of the benches, and the plain ngspice path `benches/run.tcl` |
| design/sky130/, design/sg13g2/ | the sizes of each kit's cells, and under `attempts/` the sizes and records of the offset study's attempts |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, the review table and reports |
| tests/ | unit tests, `tests/cases` (own inputs), `tests/faults` (planted patches) |
