# First sizing of strongarm_boosted on SKY130

This note gives the hand sizing in `design/sky130/attempts/first.sizes.tcl`, the first recorded attempt of the offset study. The sizing engine now writes the committed cell `design/sky130/strongarm_boosted.sizes.tcl`. The cell is the gm-boosted StrongARM latch of the plan, with the input pair split 3:1 between the inputs and CLK, four reset PMOS and two output inverters that drive 20 fF each.

## Sizes

| Device | Model | Units | Fingers | Finger width (um) | L (um) | Total width (um) |
|---|---|---|---|---|---|---|
| tail | nfet_01v8 | 2 halves | 8 | 2.0 | 0.15 | 32 |
| input | nfet_01v8 | 6 per side | 2 | 0.5 | 0.3 | 6 per side |
| boost | nfet_01v8 | 2 per side | 2 | 0.5 | 0.3 | 2 per side |
| latch_n | nfet_01v8_lvt | 1 per side | 2 | 1.0 | 0.15 | 2 |
| latch_p | pfet_01v8_lvt | 1 per side | 2 | 1.0 | 0.35 | 2 |
| reset_latch, reset_drain | pfet_01v8 | 1 per side | 1 | 0.42 | 0.15 | 0.42 |
| inverter_n | nfet_01v8 | 1 per side | 1 | 0.84 | 0.15 | 0.84 |
| inverter_p | pfet_01v8 | 1 per side | 1 | 1.26 | 0.18 | 1.26 |

## Hand calculation

We sized in three steps on the schematic, each against the row that binds it hardest, and then widened the latch after extraction.

**Energy sets the input pair.** The energy row allows 300 fJ per comparison at ff_hot. One output load rises in every comparison, which costs 20 fF × (1.8 V)² = 65 fJ. Both input-pair drains swing the full supply in every cycle, so with about 100 fJ left for them each drain may carry about 15 fF. The drains hold the junctions of eight two-finger units and the channel charge of the input and boost devices, which are in triode at the end of each comparison. Fingers of 0.5 um at L = 0.3 um keep them near that figure. The wide variant below, with fingers of 1.5 um, is far over the row even at tt.

**The first edge after idle sets the tail.** With CLK low the tail node charges to about VCM − VT through the input devices. At the first edge the boost devices, whose gates rise with CLK, pour charge into the tail node faster than a weak tail drains it. The input devices then stay off while the drains fall, and the latch decides on whatever imbalance it has. At VCM = 0.45 VDD on ss_cold this gave the wrong output for ±100 mV. A tail whose W/L is about eight times the W/L of the input and boost devices of one side pulls the node down fast enough. The variants below show the boundary.

**The latch uses LVT devices.** At ss_cold the standard-VT pair has VTn + VTp close to VDD, and the plan allows nfet_01v8_lvt and pfet_01v8_lvt for the latch (review finding R1). The output-inverter PMOS, which is off with CLK low, has L = 0.18 um (finding R4).

We expect the offset row to be missed. The boost devices carry most of the current at VCM = VDD/2, so the integration gain is low and the boost and latch mismatch dominate (finding R2). The offset bench is not built yet and the offset study belongs to a later issue.

## Variants

Each variant changes the sizes of variant S6 as listed. S6 is the first sizing with the latch devices at 0.5 um fingers. The sign check is the one of the decision bench, ±100 mV at VCM = 0.45 VDD on the first edge after idle and on a steady edge. We ran each with `benches/run.tcl` on the schematic, on the working tree before the first commit. The variant sizes files were not kept. The energy came from a scratch deck that integrated the seventh period after 100 ns of idle, before `benches/energy.sp` existed. On S6 the two agree within 0.1 fJ. Decision times here are of +1 mV, the decision bench's only sign before c6dbc3f.

| Variant | Change against S6 | Sign check ss_cold, 1.8 V | Sign check ss_cold, 1.62 V | tdec_ps ss_cold | energy_fj ff_hot |
|---|---|---|---|---|---|
| wide | tail 2 × 4 × 2.0 um; input and boost 1.5 um fingers; latch 1.5 um fingers; reset 1.0 um; inverters 1.0 and 2.0 um | fails in both cycles | not run | none | 437 at tt |
| S1 | tail 2 × 4 × 1.0 um | fails after idle | fails after idle | 416 | 225 |
| S2 | tail 2 × 4 × 2.0 um | passes | fails after idle | 386 | 230 |
| S5 | tail 2 × 6 × 2.0 um | passes | passes | 382 | 237 |
| S6 | none | passes | passes | 379 | 245 |

S6 keeps the widest tail of the set, because extraction adds capacitance to the tail node and the sign check was the boundary in every variant. The tail gate loads CLK, not VDD, so its cost is in the clock energy, a stretch row.

## After extraction

The extracted cell of S6 was far slower than its schematic, because the wiring adds about 12 fF to each input-pair drain and 9 fF to each latch node, more than the small devices carry. We drew each variant below with `layout/generate.tcl`, extracted it with `signoff extract` from a copy of `signoff/sky130.toml` that names the variant's files, and ran `benches/run.tcl` on the extracted netlist. These runs used the generator of commit 4ce4d76 and a sizes file for each variant, which was not kept. The S6 figures equal those of `signoff run` on the same layout.

| Variant | Change against S6 | tdec_ps ss_cold | tdec_ps ss_hot | tdec_ps tt | energy_fj ff_hot |
|---|---|---|---|---|---|
| S6 | none | 660 | 685 | 533 | 382 |
| S6 latch 1.0 (first sizing) | latch_n and latch_p at 1.0 um fingers | 556 | 562 | 467 | 419 |
| S6 latch and inverters | also inverter_n 1.0 um, inverter_p 2.0 um | 493 | 513 | 423 | 434 |
| S6 input 0.75 | input and boost at 0.75 um fingers | 630 | 645 | 508 | 414 |

S6 met the decision-time limit of 700 ps by 2 % at ss_hot. We widened the latch pair, which buys 20 % of margin for 37 fJ, on the schematic too (282 fJ at ff_hot). The energy row is missed either way, and the wiring is where it has to be won.

## Sign-off figures

`signoff run signoff/sky130.toml` on the tree of commit 692725f, whose generator carries less metal on the device strips than that of commit 4ce4d76. Figures of the extracted cell, rows at the nominal 1.8 V.

| Corner | tdec_ps | tdec_low_ps | tdec_high_ps | cm_ratio | energy_fj | energy_clock_fj | leakage_na | leakage_high_na |
|---|---|---|---|---|---|---|---|---|
| tt | 443 | 461 | 431 | 1.13 | 356 | 237 | 0.12 | 7.0 |
| ss_cold | 527 | 551 | 509 | 1.20 | 327 | 230 | 0.10 | 0.05 |
| ss_hot | 540 | 563 | 524 | 1.21 | 360 | 235 | 0.22 | 10.8 |
| ff_hot | 379 | 394 | 364 | 1.11 | 394 | 245 | 3.78 | 782 |

The supply range, a stretch row, gives 727 ps at ss_cold and 686 ps at ss_hot at 1.62 V, with cm_ratio 1.29 and 1.28, and 492 fJ at ff_hot at 1.98 V. The bounding box is 309.5 um². Energy misses its limit at every corner and stays on the pending list. The clock-high leakage, a stretch row, misses 200 nA at ff_hot through the off LVT latch NMOS, as the plan expects.
