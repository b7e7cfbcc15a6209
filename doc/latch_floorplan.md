# Latch floorplan of the SKY130 comparator

The latch pairs, the reset PMOS and the output inverters form one block directly above the input rows. We drew it to bring the cell's wiring under the node budgets of the plan (section "Layout"), which the energy row needs.

## The block

- The NMOS row holds the latch NMOS and the inverter NMOS with their gates up. The PMOS row above holds the latch PMOS and the inverter PMOS with their gates down, so that every gate of a latch or an inverter meets in one gap between the rows. Seen from each half, the latch and its inverter stand as two columns of NMOS below PMOS.
- Each latch node runs on one metal2 strap across the gap, from the NMOS drain to the PMOS drain. The drains take their metal1 at the gap end (the kit generator's via anchoring), so the strap crosses the gap only.
- The latch gates cross once near the axis. LP runs on metal2 at the NMOS gate level from its own inverter's gates to a metal1 riser that joins the far latch's gates, and LN does the same at the PMOS gate level.
- Each reset PMOS of a latch node stands in the PMOS row between the latch and the inverter, and drops on metal2 from its drain to the crossing level. Both drops reach the NMOS gate level, so that LP and LN carry the same wiring.
- The reset gates face up. CLK runs on metal3 along the top of the block to a column at the cell edge, outside every device.
- The inverter sources reach the guard ring on metal2, and the drain of each reset PMOS of DP and DN comes down on a metal1 riser beside the inverters to the channel under the block.
- The common-centroid input rows with their dummies, the mirror symmetry and the guard ring are as before.

The generator refuses a reset or inverter device of more than one finger, because the block lands the inverter gates and the CLK vias beside a single gate contact.

## Wiring by partner net

We extracted the cell with `tclsh sizer/wiring.tcl measure SIZES FOLDER`. Figures are in fF.

- Before: the generator of 9e1bb7d, the sizes committed there.
- After, same sizes: the generator of 86cd163, the sizes committed at 9e1bb7d.
- After: the generator and the written sizes of cabde2b, whose generator is that of 86cd163.

| Node | Partner | Before | After, same sizes | After |
|---|---|---|---|---|
| LP | total | 8.15 | 2.99 | 2.99 |
| LP | VSS | 1.45 | 0.60 | 0.61 |
| LP | VDD | 1.48 | 0.91 | 0.92 |
| LP | DP | 1.37 | 0.28 | 0.28 |
| LP | DN | 0.80 | 0.10 | 0.10 |
| LP | LN | 1.32 | 0.80 | 0.80 |
| LP | OUTP | 0.94 | 0.14 | 0.13 |
| LP | CLK | 0.75 | 0.12 | 0.12 |
| OUTP | total | 3.06 | 0.73 | 0.66 |
| OUTP | VSS | 0.60 | 0.22 | 0.20 |
| OUTP | VDD | 0.67 | 0.22 | 0.19 |
| OUTP | DP | 0.34 | 0.10 | 0.09 |
| OUTP | CLK | 0.29 | 0.04 | 0.04 |
| CLK | total | 16.96 | 17.19 | 17.31 |
| CLK | VSS | 9.08 | 10.24 | 10.26 |
| CLK | VDD | 0.72 | 1.36 | 1.47 |
| CLK | TAIL | 1.71 | 1.65 | 1.65 |
| CLK | DP | 0.62 | 0.69 | 0.69 |
| CLK | LP | 0.75 | 0.12 | 0.12 |
| CLK | INP | 1.07 | 1.11 | 1.11 |
| DP | total | 11.51 | 9.93 | 9.92 |
| DP | VSS | 1.08 | 1.15 | 1.14 |
| DP | TAIL | 2.92 | 3.25 | 3.25 |
| DP | DN | 2.84 | 3.05 | 3.05 |
| DP | INP | 0.71 | 0.75 | 0.75 |
| DP | CLK | 0.62 | 0.69 | 0.69 |

- LP and LN meet the budget of 3 fF, the outputs that of 1.5 fF, and CLK couples under 0.2 fF to each latch node.
- CLK keeps its total, now mostly to the guard ring and the n-well tap that its edge column and top run pass.
- DP and DN stay near 10 fF against 6 fF, and CLK couples 0.69 fF to each against 0.2 fF. Their wiring lies in the input rows and the channels between them, where the boost gates on CLK sit beside the drains. These four budgets stay open in `signoff/budgets_open`, which `make budgets` prints in CI.

## Systematic offset

The block of cabde2b left the cell 16.4 mV of offset with mismatch off, from unequal wiring of LP and LN and of DP and DN. The redraw of issue 23 makes the drawn geometry mirror onto itself about the axis on every drawn layer, outside three crossing windows that `design/sky130/strongarm_boosted.windows` lists.

- In each twist of a channel the two nets span four tracks. Each net has one half on the lowest track and one on the top track, and the two cross on the two tracks between, on metal3 jogs that are each other's mirror image. Each carries the same length on metal2 and metal3 and the same count of via2.
- The latch gates cross the same way on two levels between the NMOS and PMOS gate levels, on metal1 jogs, and each node runs at the NMOS gate level as far in as its twin's run at the PMOS gate level.
- A VSS line of metal2 at the minimum width runs between channel 3 and the block, at 13.05 to 13.19 um, from one inverter's VSS pad to the other's. The latch crossing faces the twist of channel 3 through the gap between the latch NMOS at the axis, and the line screens the one from the other. It is its own mirror image.

`make systematic` runs the offset bench without mismatch on the extracted drawn cell and holds its own offset to 1.0 mV in magnitude. On the cell of d9b1ca3 it gives these figures.

| Corner | Offset (mV) |
|---|---|
| tt | +0.668 |
| ss_cold | +1.309 |
| ff_hot | +0.613 |

The ss_cold corner is held open in `signoff/budgets_open`.

Under signoff's rc extraction the offset has two parts, one from the capacitance between nets and one from where the extraction places it. We split them on the netlist of `make budgets` (signoff's rc extraction), on the netlist of the cell's mirror image, drawn by KLayout from the GDS and extracted by `tclsh sizer/wiring.tcl measure`, and on a copy of it with the pieces of each net joined. The runs used a copy of the offset bench with the common mode as a parameter, searched to 0.16 mV, through `benches/run.tcl` on d9b1ca3, outside the repository. Offsets are in mV at ss_cold.

| Edge and VCM | Drawn cell | Mirror image | Pieces joined |
|---|---|---|---|
| first after idle, 0.45 VDD | +3.36 | −2.42 | +0.23 |
| first after idle, 0.5 VDD | +1.33 | −0.55 | +0.23 |
| first after idle, 0.85 VDD | +0.55 | +0.70 | +0.55 |
| steady, 0.45 VDD | +1.17 | −3.36 | −0.70 |
| steady, 0.85 VDD | +0.39 | +0.08 | +0.08 |

- The capacitance. With the pieces joined, the offset is the capacitance's alone. It is at most 0.70 mV in magnitude at ss_cold, and +0.08 and +0.70 mV at tt on the first edge at 0.45 and 0.85 VDD. Before the VSS line, on 05cab8a, the latch crossing coupled DN to LP 0.0048 fF more than DP to LN, and the joined copy gave +1.48 mV on the first edge at 0.85 VDD at tt and at ss_cold.
- The placement. The extraction puts each net's capacitance in four equal parts on four of the net's nodes, taken in the order of the node names that Magic gives. LP and LN get resistor networks that are equal value for value, yet one part of each sits on a node that does not mirror its twin's. The mirror image has the same capacitance between every pair of nets as the drawn cell, so a faithful extraction would give both one netlist. Here the two differ by up to 5.8 mV.

`make twins` stands in for signoff's decision and energy rows. It keeps every resistor of signoff's rc netlist and writes two copies. In the leading copy LN's parts move to the nodes that mirror LP's, and in the following copy LP's move to the nodes that mirror LN's. It finds the mirror nodes by matching the two resistor networks value for value from the devices that each node meets. DP and DN, INP and INN and the nets that are their own mirror image, such as TAIL, VDD and VSS, get networks of other shapes, so their parts stay where the extraction puts them. Every device terminal of DP still sees the same resistance to the latch NMOS source as its mirror image on DN, and TAIL's input sources see the same resistance to the tail switch on both sides.

| Corner | tdec_ps, twins (ps) | cm_ratio, twins | energy_fj, twins (fJ) | tdec_ps, signoff (ps) | cm_ratio, signoff | energy_fj, signoff (fJ) |
|---|---|---|---|---|---|---|
| tt | 506.2 | 1.14 | 278.6 | 535.8 | 1.22 | 278.1 |
| ss_cold | 662.5 | none | 256.2 | none | none | 258.2 |
| ss_hot | 619.8 | 1.13 | 284.4 | 634.5 | 1.12 | 282.4 |
| ff_hot | 413.1 | 1.13 | 304.2 | 435.2 | 1.15 | 305.2 |

The twins figures are the worse copy of `make twins` and the signoff figures come from `signoff run signoff/sky130.toml`, both on b891f63. Each figure is the worst of +1 mV and −1 mV over the first edge after idle, the edge after the opposite decision and the edge after the same decision. "none" marks a wrong decision of ±1 mV.

- On both copies −1 mV at 0.45 VDD is decided wrong on the first edge after idle at ss_cold, so cm_ratio has no value there. At ff_hot +1 mV at 0.85 VDD on the sixth edge keeps 0.03 mV of margin.
- On the two copies +1 mV takes 304.0 and 304.2 fJ at ff_hot and −1 mV 299.9 and 300.1 fJ. The copy with each net's pieces joined took 298.8 and 296.7 fJ on d9b1ca3, so the wiring's resistance adds about 5 fJ.
- At −40 °C the copies decide every case right at tt, with cm_ratio 1.34. At ff they decide +1 mV at 0.85 VDD wrong on the fifth and the sixth edge.

We traced the offset of the leading copy to the placement of each net's parts. The runs used copies of the offset bench with the common mode as a parameter, searched to 0.02 mV on the first edge after idle and on the sixth edge of a constant input, through `benches/run.tcl` on b891f63, outside the repository. A part's electrical mirror is the node whose resistances to the mirrored device terminals are nearest to those of the part's node. On TAIL, VDD, CLK, LP and LN it matches within 5.4 ohm rms, and on DP and INP one part's best match is 40 and 70 ohm rms off. VSS keeps all its parts on its port node. Offsets are in mV.

| Copy of the leading copy | First edge, 0.45 VDD, ss_cold | Sixth edge, 0.85 VDD, ff_hot | Sixth edge, 0.85 VDD, ff at −40 °C | Sixth edge, 0.45 VDD, ss_cold |
|---|---|---|---|---|
| as written | +1.28 | −0.97 | −1.08 | −0.62 |
| TAIL's parts joined | +0.42 | | −1.46 | |
| VDD's and VSS's parts joined | +0.46 | | −1.51 | |
| DP's and DN's parts joined | +0.87 | | +0.46 | |
| each part of TAIL split in half with its electrical mirror | +1.14 | −1.03 | −1.20 | −0.71 |
| each part of TAIL, VDD, CLK and the twin nets split in half with its electrical mirror | +0.44 | +0.34 | +0.28 | −1.16 |

- The cell turns near ±1 mV wherever the parts sit, and the placement moves the turning point by up to 1.4 mV. Joining a net's parts also drops its resistance, so those rows bound the placement's share from above.
- Each input finger reaches DP or DN through about 440 ohm of its single diffusion contact and the diffusion. Halving every resistor of DP and DN on the leading copy moves the sixth edge at 0.85 VDD from −0.97 to −0.24 mV at ff_hot and from −1.08 to −0.28 mV at ff and −40 °C, and the first edge at 0.45 VDD at ss_cold from +1.28 to +1.24 mV.

At 1.62 V, the low end of the supply range, both copies of `make twins` at ss_cold decide +1 mV at 0.45 VDD wrong on the fifth and sixth edges and −1 mV there wrong on the first edge, so cm_ratio has no value, and tdec_ps is 1063 ps, on the fifth edge of +1 mV at VDD/2. At tt they give 630.8 ps and 1.21. We ran the decision bench through `bench::run` with the supply set to 1.62 V on the copies of b891f63.

The balanced block costs wiring and energy. LP and LN carry 4.00 fF against 3 fF, held open in `signoff/budgets_open`, of which the VSS line adds 0.05 fF, and it adds 0.19 fF to DP and DN. At ff_hot the energy bench takes 299.4 fJ at +1 mV and 305.2 fJ at −1 mV on signoff's netlist, and 306.6 and 298.7 fJ on the mirror image's.

## Checks

- `make test` runs `make budgets`, which extracts the committed cell and holds it against the budgets, the open ones excepted, `make systematic` and `make twins`.
- The floorplan test draws the grid's least and greatest corners and the committed sizes, runs signoff's DRC and LVS on each, and holds each against the budgets scaled by the wiring table.
- Every wiring variant of `make wiring`, the two attempts and the committed sizes draw clean in signoff's DRC and LVS on 86cd163.
- The wiring table `sizer/wiring/sky130.tsv` was fitted on variants drawn before the VSS line. We refitted it with `make wiring` on 3b97741 outside the repository, and `make sized` then wrote the same SKY130 sizes and other SG13G2 sizes: latch_n at L = 0.3 um in place of 0.2 um, and both reset PMOS at W = 0.5 um in place of 1.0 um. We kept the table as it was, so the SG13G2 sizes and their figures stand as the notes give them.
