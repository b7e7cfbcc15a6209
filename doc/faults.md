# Planted faults

Each fault of the plan is a patch in `tests/faults/` and a `[[fault]]` entry of `signoff/sky130.toml`, which `signoff run` plants in a copy of the project. Before each entry was added, the fault's row was run on the schematic at every corner with the plain ngspice path, as finding R7 of the plan's review asks. A fault that moves its row less than the margin stays on the pending list with these numbers. The design is not made weaker to catch it. Decision times here are of +1 mV, the decision bench's only sign before c6dbc3f.

## Schematic probe

We ran `tclsh benches/run.tcl sky130 CORNER benches/decision.sp FOLDER NETLIST` for each corner, with the netlist written by `emit/netlist.tcl` from the first sizing and from the patched copy. The sizes reader refuses the sizes-file patch of boost_min_width (now the entry boost_min_width_sizes), because input and boost units of unequal width break the exact 3:1 split. Its probe netlist is therefore the first sizing's netlist with the boost instances set from w=1 to w=0.84 by `sed '/^XBOOST/ s/ w=1 / w=0.84 /'`, two fingers of 0.42 um each as in that patch.

| Corner | tdec_ps nominal | tdec_ps tail_quarter | tdec_ps boost_min_width_sizes | cm_ratio nominal | cm_ratio tail_quarter | cm_ratio boost_min_width_sizes |
|---|---|---|---|---|---|---|
| tt | 299 | 331 | 300 | 1.14 | 1.24 | 1.16 |
| ss_cold | 357 | 402 | 357 | 1.14 | none | 1.14 |
| ss_hot | 358 | 397 | 360 | 1.13 | 1.24 | 1.14 |
| ff_hot | 252 | 281 | 254 | 1.14 | 1.18 | 1.14 |

- tail_quarter adds 11 to 13 % to the decision time on the schematic, far inside the 700 ps limit. At ss_cold it gives the wrong output at VCM = 0.45 VDD on the first edge after idle, which voids tdec_low_ps and cm_ratio. So we add spec:cm_ratio as a second entry.
- The sizes-file form of boost_min_width leaves the decision time within 1 % and cm_ratio within 2 %, because the first sizing's boost is already two units per side at 0.5 um against the minimum of 0.42 um. It cannot fail spec:cm_ratio. The sizes reader stops the build of the patched copy before any simulation, so its entry, boost_min_width_sizes, is the reader's refusal, run as `make netlist`.

## Sign-off

`signoff run signoff/sky130.toml` plants each entry in a copy of the project. The table gives the outcome on the tree of commit 692725f. On the heavier wiring of commit f9fb6ba both tail_quarter entries caught their fault, through wrong 1 mV decisions of the extracted cell. The lighter wiring made the cell faster and lost those catches. We keep the design and list the two entries as misses.

| Entry | Check | Outcome |
|---|---|---|
| tail_quarter | spec:decision_time | miss. tdec_ps rises from 540 to 681 ps at ss_hot, under the 700 ps limit |
| tail_quarter_cm_ratio | spec:cm_ratio | miss. cm_ratio stays at 1.21 at ss_hot, and every sign check holds |
| boost_min_width_sizes (then named boost_min_width) | `make netlist` | caught. The sizes reader refuses the split |
| boost_gate_open | lvs | caught. CLK lacks the two boost gates, which form a net of their own |
| boost_gate_open_decision_time | spec:decision_time | caught, with 797 ps at ss_cold |
| boost_gate_open_cm_ratio | spec:cm_ratio | caught, with 3.27 at ss_cold |
| metal_spacing | drc | caught, in the KLayout deck and in Magic's rules |

The planned catch of boost_min_width by spec:cm_ratio stays unmet, in the sizes-file form as the schematic probe above shows, and in the planted form below. Its row and the two tail_quarter rows stay on the pending list.

## Planted form of boost_min_width

The entry boost_min_width plants the fault below the sizes reader. Its patch makes the netlist writer and the layout generator draw each boost device as one finger of 0.42 um, the minimum width of nfet_01v8, in place of the first sizing's two fingers of 0.5 um, and leaves the sizes file alone. The boost width per side falls from 2.0 to 0.84 um. The boost units keep their count and their places in the input rows, and in the layout each is now a device of its own, which widens the rows. DRC and LVS pass on the patched cell.

We applied `tests/faults/boost_min_width.patch` with `patch -p1` to a copy of the tree of commit 74ac560, built it with `make netlist layout`, and ran `taskset -c 5,6,7 signoff run signoff/sky130.toml --only drc,lvs,spec` there. The unpatched figures are those of the last whole `signoff run signoff/sky130.toml` on the unpatched tree, whose benches, netlist and layout are those of commit 74ac560. Both are on the extracted cell.

| Corner | tdec_ps unpatched | tdec_ps patched | cm_ratio unpatched | cm_ratio patched |
|---|---|---|---|---|
| tt | 445 | 509 | 1.13 | 1.27 |
| ss_cold | 538 | 614 | 1.20 | 1.42 |
| ss_hot | 540 | 613 | 1.21 | 1.39 |
| ff_hot | 379 | 433 | 1.11 | 1.19 |

The fault slows the decision by 13.5 to 14.4 % and raises cm_ratio by up to 0.22, to 1.42 at ss_cold, far under the 2.5 limit. spec:cm_ratio does not catch it, and the entry stays on the pending list as a miss.

On the schematic, with the probe's command and the patched netlist, cm_ratio is 1.23, 1.21, 1.21 and 1.20 and tdec_ps is 310, 366, 371 and 262 ps at tt, ss_cold, ss_hot and ff_hot. Part of the larger shift on the extracted cell comes from the split rows alone: a layout with the boost units drawn apart at their size in the first sizing, extracted by `signoff run signoff/sky130.toml --only lvs,pex` and run through `benches/run.tcl`, gives cm_ratio 1.24 and 562 ps at ss_cold.

## Faults on the engine's cell

Since commit 95712a2 the committed cell is the one that `make size` writes, and the two sizes-file patches follow its sizes file. The fault entries of `.ci/run` on a clean clone of 95712a2 gave these worst figures on the extracted cell. None is caught, and each stays on the pending list as a miss.

| Entry | Row | Corner | Without the fault | With the fault | Limit |
|---|---|---|---|---|---|
| tail_quarter | tdec_ps | ss_hot | 662 | 688 | 700 |
| tail_quarter_cm_ratio | cm_ratio | ss_hot | 1.18 | 1.15 | 2.5 |
| boost_min_width | cm_ratio | ss_cold | 1.18 | 1.28 | 2.5 |

On the cell of 6aa6b77 with the decision bench of c6dbc3f, spec:decision_time and spec:cm_ratio fail without a fault, because the cell decides −1 mV wrong after idle. signoff then judges none of the five entries on those rows (tail_quarter, tail_quarter_cm_ratio, boost_min_width, boost_gate_open_decision_time and boost_gate_open_cm_ratio), and `signoff/pending` lists them until the rows are met.

`make size` runs the two sizes-level faults on the schematic of the written design at every corner and prints the shifts in its report. On 95712a2 the quartered tail moved tdec_ps from 371 to 411 ps at ss_cold, and the boost at one finger of minimum width moved cm_ratio from 1.12 to 1.16 at ss_cold.

## Faults on SG13G2

The SG13G2 layout is not drawn yet, so `signoff/sg13g2.toml` holds only the faults that need no layout, and each must break the row's schematic item. The patch tail_quarter_sg13g2 quarters the tail width in the SG13G2 sizes file. The entry boost_min_width plants the SKY130 patch of the same name, whose netlist writer draws each boost device as one finger at the kit's minimum width, 0.15 um for sg13_lv_nmos. The entry boost_min_width_sizes plants the sizes-file form, which the reader refuses. `tests/test_faults_sg13g2.tcl` holds that each bench fault changes the netlist that signoff reads.

`make size` on commit 2af3562 ran the two sizes-level faults on the schematic of the written design at every corner.

| Fault | Figure | Corner | Written | Faulted | Limit |
|---|---|---|---|---|---|
| tail_quarter | tdec_ps | tt | 319 | 394 | 500 |
| tail_quarter | tdec_ps | ss_cold | 473 | 637 | 500 |
| tail_quarter | tdec_ps | ss_hot | 414 | 510 | 500 |
| tail_quarter | tdec_ps | ff_hot | 250 | 306 | 500 |
| boost_min_width | cm_ratio | tt | 1.15 | 1.23 | 2.5 |
| boost_min_width | cm_ratio | ss_cold | 1.3 | 1.37 | 2.5 |
| boost_min_width | cm_ratio | ss_hot | 1.16 | 1.26 | 2.5 |
| boost_min_width | cm_ratio | ff_hot | 1.1 | 1.14 | 2.5 |

`signoff run signoff/sg13g2.toml` on the same tree caught tail_quarter through decision_time/schematic and boost_min_width_sizes through the reader. It did not catch boost_min_width. The cut boost raises cm_ratio on the schematic by 0.07 at ss_cold, to 1.37, far under the 2.5 limit, so the entry stays on the pending list as a miss.
