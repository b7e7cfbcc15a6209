# Planted faults

Each fault of the plan is a patch in `tests/faults/` and a `[[fault]]` entry of `signoff/sky130.toml`, which `signoff run` plants in a copy of the project. Before each entry was added, the fault's row was run on the schematic at every corner with the plain ngspice path, as finding R7 of the plan's review asks. A fault that moves its row less than the margin stays on the pending list with these numbers. The design is not made weaker to catch it.

## Schematic probe

We ran `tclsh benches/run.tcl sky130 CORNER benches/decision.sp FOLDER NETLIST` for each corner, with the netlist written by `emit/netlist.tcl` from the committed sizes and from the patched copy. The sizes reader refuses the boost_min_width patch, because input and boost units of unequal width break the exact 3:1 split. Its probe netlist is therefore the committed netlist with the boost instances set from w=1 to w=0.84 by `sed '/^XBOOST/ s/ w=1 / w=0.84 /'`.

| Corner | tdec_ps nominal | tdec_ps tail_quarter | tdec_ps boost_min_width | cm_ratio nominal | cm_ratio tail_quarter | cm_ratio boost_min_width |
|---|---|---|---|---|---|---|
| tt | 307 | 338 | 307 | 1.11 | 1.23 | 1.11 |
| ss_cold | 379 | 430 | 376 | 1.09 | none | 1.09 |
| ss_hot | 380 | 418 | 380 | 1.07 | 1.21 | 1.07 |
| ff_hot | 253 | 278 | 252 | 1.09 | 1.14 | 1.09 |

- tail_quarter adds 10 to 13 % to the decision time, far inside the 700 ps limit, so it cannot fail spec:decision_time. At ss_cold it gives the wrong output at VCM = 0.45 VDD on the first edge after idle, which voids tdec_low_ps and cm_ratio. It therefore fails spec:cm_ratio, and we add that as a second entry.
- boost_min_width leaves both figures within 1 %, because the committed boost is already two units per side at 0.5 um against the minimum of 0.42 um. It cannot fail spec:cm_ratio, and the sizes reader stops the build of the patched copy before any simulation.
