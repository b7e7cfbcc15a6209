# Planted faults

Each fault of the plan is a patch in `tests/faults/` and a `[[fault]]` entry of `signoff/sky130.toml`, which `signoff run` plants in a copy of the project. Before each entry was added, the fault's row was run on the schematic at every corner with the plain ngspice path, as finding R7 of the plan's review asks. A fault that moves its row less than the margin stays on the pending list with these numbers. The design is not made weaker to catch it.

## Schematic probe

We ran `tclsh benches/run.tcl sky130 CORNER benches/decision.sp FOLDER NETLIST` for each corner, with the netlist written by `emit/netlist.tcl` from the committed sizes and from the patched copy. The sizes reader refuses the boost_min_width patch, because input and boost units of unequal width break the exact 3:1 split. Its probe netlist is therefore the committed netlist with the boost instances set from w=1 to w=0.84 by `sed '/^XBOOST/ s/ w=1 / w=0.84 /'`.

| Corner | tdec_ps nominal | tdec_ps tail_quarter | tdec_ps boost_min_width | cm_ratio nominal | cm_ratio tail_quarter | cm_ratio boost_min_width |
|---|---|---|---|---|---|---|
| tt | 299 | 331 | 300 | 1.14 | 1.24 | 1.16 |
| ss_cold | 357 | 402 | 357 | 1.14 | none | 1.14 |
| ss_hot | 358 | 397 | 360 | 1.13 | 1.24 | 1.14 |
| ff_hot | 252 | 281 | 254 | 1.14 | 1.18 | 1.14 |

- tail_quarter adds 11 to 13 % to the decision time on the schematic, far inside the 700 ps limit. At ss_cold it gives the wrong output at VCM = 0.45 VDD on the first edge after idle, which voids tdec_low_ps and cm_ratio. So we add spec:cm_ratio as a second entry.
- boost_min_width leaves the decision time within 1 % and cm_ratio within 2 %, because the committed boost is already two units per side at 0.5 um against the minimum of 0.42 um. It cannot fail spec:cm_ratio. The sizes reader stops the build of the patched copy before any simulation, so its entry is the reader's refusal, run as `make netlist`.

## Sign-off

`signoff run signoff/sky130.toml` plants each entry in a copy of the project. The table gives the outcome on the tree of commit 692725f. On the heavier wiring of commit f9fb6ba both tail_quarter entries caught their fault, through wrong 1 mV decisions of the extracted cell. The lighter wiring made the cell faster and lost those catches. We keep the design and list the two entries as misses.

| Entry | Check | Outcome |
|---|---|---|
| tail_quarter | spec:decision_time | miss. tdec_ps rises from 540 to 681 ps at ss_hot, under the 700 ps limit |
| tail_quarter_cm_ratio | spec:cm_ratio | miss. cm_ratio stays at 1.21 at ss_hot, and every sign check holds |
| boost_min_width | `make netlist` | caught. The sizes reader refuses the split |
| boost_gate_open | lvs | caught. CLK lacks the two boost gates, which form a net of their own |
| boost_gate_open_decision_time | spec:decision_time | caught, with 797 ps at ss_cold |
| boost_gate_open_cm_ratio | spec:cm_ratio | caught, with 3.27 at ss_cold |
| metal_spacing | drc | caught, in the KLayout deck and in Magic's rules |

The planned catch of boost_min_width by spec:cm_ratio stays unmet, as the schematic probe above shows. Its row and the two tail_quarter rows stay on the pending list.
