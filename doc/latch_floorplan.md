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

`make systematic` runs the offset bench without mismatch on the extracted drawn cell and holds its own offset to 1.0 mV in magnitude. On the cell of 6aa6b77, which is unchanged since, it gives these figures.

| Corner | Offset (mV) |
|---|---|
| tt | +0.980 |
| ss_cold | +1.675 |
| ff_hot | +0.870 |

The ss_cold corner is held open in `signoff/budgets_open`. The offset favours +1 mV, and −1 mV is decided wrong after idle at the corners and common modes that `signoff/pending` lists under decision_time and cm_ratio.

Under signoff's rc extraction the offset has two parts. We split them with a copy of the offset bench that takes the common mode as a parameter, on the netlist of `make budgets` and on altered copies of it, in runs outside the repository that the commit message of this paragraph describes. All figures below are on the first edge after idle.

- The capacitance. The crossing windows are not mirror images of themselves. The latch crossing faces the twist of channel 3 through the gap between the latch NMOS devices at the axis, so that LP couples 0.0916 fF to DN and LN 0.0868 fF to DP, and in the twist DP's crossing track lies nearer the tail line than DN's (3.062 against 3.032 fF to TAIL). With every net's resistors shorted, the capacitance alone gives +1.03 mV at 0.45 VDD and +1.53 mV at 0.85 VDD at ss_cold, and +1.53 mV at 0.85 VDD at tt.
- The placement. The extraction puts each net's capacitance in four equal parts on four of the net's nodes, taken in the order of the node names that Magic gives. For LP and LN three of them are each other's mirror images, and the fourth is not. LP's lies on the gate of its inverter's PMOS and LN's on a gate of the left latch PMOS, each behind its gate contact. The mirror image of the cell, whose capacitance between each pair of nets is the same, gives −0.50 mV at 0.45 VDD and ss_cold where the drawn cell gives +4.42 mV. With each pair's capacitance set equal to its twin's, the two give +2.47 and −2.45 mV there, so at 0.45 VDD this part alone is over 1 mV.

The balanced block costs wiring and speed. LP and LN carry 3.95 fF against 3 fF, held open in `signoff/budgets_open`. The energy row's 295 fJ at ff_hot is measured at +1 mV, the sign that the offset favours. The same bench with −1 mV gives 306.5 fJ there, over the 300 fJ limit. With every net's resistors shorted it gives 293.8 fJ at +1 mV and 295.1 fJ at −1 mV, and 295.3 and 296.9 fJ once each pair's capacitance is set equal to its twin's.

## Checks

- `make test` runs `make budgets`, which extracts the committed cell and holds it against the budgets, the open ones excepted.
- The floorplan test draws the grid's least and greatest corners and the committed sizes, runs signoff's DRC and LVS on each, and holds each against the budgets scaled by the wiring table.
- Every wiring variant of `make wiring`, the two attempts and the committed sizes draw clean in signoff's DRC and LVS on 86cd163.
