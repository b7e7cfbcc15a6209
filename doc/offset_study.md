<!-- Written by make study (tclsh sizer/study.tcl) from doc/offset_study.template.md on commit dcdc6f7. Edit the template. -->
# Offset study of the boosted comparator on SKY130

The boosted StrongARM takes a quarter of each input device onto CLK. That quarter carries most of the current at VCM = VDD/2, so the integration gain is near 1 and the mismatch of the latch NMOS and of the boost devices reaches the input almost undivided. This note sets the offset sigma against the energy at ff_hot and the decision time at the slow corners, and shows where the binding rows of the specification stop holding together.

## Result

On the compact latch block (the note "Latch floorplan of the SKY130 comparator") the written design meets decision time, cm_ratio, energy and leakage after extraction at every corner, and misses offset. No design of the engine's grid is predicted to meet the offset row. That miss is not shown out of reach: that needs the bound of the plan ("Sizing engine"), which is not built yet.

- Energy. The floorplan took the wiring of the latch nodes from 8.2 to 3.0 fF and of the outputs from 3.1 to 0.7 fF, and the energy split (the note "Energy split") measures where the rest goes. The engine checks energy on the schematic with the wiring table's capacitors, so its correction covers the energy model's error on the wiring as well, and guards energy by 5 %, just over the model's largest total gap in the split.
- Offset falls with the area of the latch NMOS and of the input and boost devices, and each step costs energy and slow-corner decision time, as the front below shows. The 6 mV limit lies past the end of the grid.
- Once the rows that the engine keeps (decision time, cm_ratio, energy, leakage) hold their guarded limits by prediction, it spends the rest on offset rather than on more margin on them. A SAR can calibrate a static offset, but it cannot win back energy or speed.
- The written cell's offset is worse than the models say. Its sigma is 35.7 mV at tt after extraction against 24.8 mV predicted, with a mean of 22.5 mV: the latch block leaves a systematic offset of 16.4 mV where the floorplan before it left 1.0 mV, from the unequal wiring of LP and LN and of DP and DN and from the wiring's resistance. That asymmetry is not repaired yet.
- The boost costs offset. The plan measured the standard StrongARM of equal dimensions at 4.2 mV over 16 samples, against 19.3 mV for the first boosted cell on the schematic. The engine has no model of the standard cell yet, so the front has no standard points.

## Attempts

Each attempt is a sizes file under `design/sky130/attempts/`, drawn by the layout generator of the commit in its row, extracted, and judged by `signoff run` with the figures below. The written design is the committed `design/sky130/strongarm_boosted.sizes.tcl`. Offsets are over signoff's 40 samples.

| Attempt | Commit | Corner | tdec_ps | cm_ratio | energy_fj | leakage_na |
|---|---|---|---|---|---|---|
| first | 46eb86a | tt | 445 | 1.13 | 356 | 0.0102 |
| first | 46eb86a | ss_cold | 538 | 1.2 | 327 | 0.00054 |
| first | 46eb86a | ss_hot | 540 | 1.21 | 360 | 0.112 |
| first | 46eb86a | ff_hot | 379 | 1.1 | 394 | 3.67 |
| wide_latch | 95712a2 | tt | 545 | 1.23 | 389 | 0.0102 |
| wide_latch | 95712a2 | ss_cold | 661 | 1.28 | 350 | 0.000539 |
| wide_latch | 95712a2 | ss_hot | 645 | 1.27 | 385 | 0.113 |
| wide_latch | 95712a2 | ff_hot | 463 | 1.18 | 441 | 3.67 |
| written | cabde2b | tt | 377 | 1.08 | 262 | 0.0135 |
| written | cabde2b | ss_cold | 462 | 1.06 | 249 | 0.000738 |
| written | cabde2b | ss_hot | 453 | 1.09 | 269 | 0.138 |
| written | cabde2b | ff_hot | 314 | 1.08 | 279 | 4.34 |

| Attempt | Sizes | offset sigma tt (mV) | offset mean tt (mV) | offset sigma ss_cold (mV) | Command |
|---|---|---|---|---|---|
| first | `design/sky130/attempts/first.sizes.tcl` | 22.6 | -0.72 | 29.9 | `signoff run signoff/sky130.toml` |
| wide_latch | `design/sky130/attempts/wide_latch.sizes.tcl` | 16.2 | 3.07 | 20.5 | `signoff run signoff/sky130.toml --only drc,lvs,pex,spec, with design/sky130/attempts/wide_latch.sizes.tcl copied over design/sky130/strongarm_boosted.sizes.tcl` |
| written | `design/sky130/strongarm_boosted.sizes.tcl` | 35.7 | 22.5 | 47.9 | `signoff run signoff/sky130.toml` |

## Predicted front

The engine's models with the wiring table, scaled by its ngspice checks of the last `make size`. The scan takes every latch NMOS and input choice of the kit's search grid on the written design's other devices. It covers 216 designs. A model refused 12 of them, which it cannot solve, such as a design whose input devices are off at the low common mode, and 201 of the others hold decision time at 700 ps at the slow corners. The front below keeps the designs that no other design beats in both offset and energy.

| Offset (mV) | Energy (fJ) | Decision time (ps) | Latch NMOS | Input |
|---|---|---|---|---|
| 24.8 | 277 | 523 | nfet_01v8_lvt, 2 × 0.6 / 0.15 | 6 units of 2 × 0.42 / 0.3 |
| 20.4 | 283 | 517 | nfet_01v8_lvt, 2 × 1.0 / 0.15 | 6 units of 2 × 0.42 / 0.3 |
| 20.0 | 290 | 531 | nfet_01v8_lvt, 2 × 1.0 / 0.15 | 6 units of 2 × 0.42 / 0.4 |
| 17.7 | 296 | 537 | nfet_01v8_lvt, 4 × 0.75 / 0.15 | 6 units of 2 × 0.42 / 0.3 |
| 17.2 | 304 | 553 | nfet_01v8_lvt, 4 × 0.75 / 0.15 | 6 units of 2 × 0.42 / 0.4 |
| 16.3 | 308 | 554 | nfet_01v8_lvt, 4 × 1.0 / 0.15 | 6 units of 2 × 0.42 / 0.3 |
| 15.8 | 313 | 594 | nfet_01v8_lvt, 4 × 0.75 / 0.25 | 6 units of 2 × 0.42 / 0.3 |
| 15.6 | 320 | 572 | nfet_01v8_lvt, 4 × 1.0 / 0.15 | 6 units of 2 × 0.42 / 0.4 |
| 15.1 | 322 | 614 | nfet_01v8_lvt, 4 × 0.75 / 0.25 | 6 units of 2 × 0.42 / 0.4 |
| 14.7 | 327 | 614 | nfet_01v8_lvt, 4 × 1.0 / 0.25 | 6 units of 2 × 0.42 / 0.3 |
| 13.9 | 336 | 637 | nfet_01v8_lvt, 4 × 1.0 / 0.25 | 6 units of 2 × 0.42 / 0.4 |
| 13.3 | 353 | 601 | nfet_01v8_lvt, 4 × 1.0 / 0.25 | 6 units of 2 × 0.6 / 0.4 |
| 13.2 | 366 | 656 | nfet_01v8_lvt, 4 × 1.0 / 0.35 | 6 units of 2 × 0.6 / 0.3 |
| 12.4 | 375 | 676 | nfet_01v8_lvt, 4 × 1.0 / 0.35 | 6 units of 2 × 0.6 / 0.4 |
| 12.3 | 383 | 699 | nfet_01v8_lvt, 4 × 1.0 / 0.35 | 6 units of 2 × 0.6 / 0.5 |

![Offset sigma against energy and decision time](offset_study.svg)

The plot shows the scanned designs that hold decision time (grey), the predicted front (line), the attempts after extraction (squares) and the limits (dashed).

## Checked designs

The engine's short list, run in ngspice on the schematic, with its predictions for the extracted cell. The Monte Carlo of the written design on the schematic at tt gave 24.6 mV sigma and -9.39 mV mean over 40 samples, with seed 1221.

| Design | tdec_ps ss_cold | tdec_ps ss_hot | energy_fj ff_hot | Predicted offset (mV) | Predicted energy, extracted (fJ) | Predicted decision time, extracted (ps) | Written |
|---|---|---|---|---|---|---|---|
| design1 | 418 | 405 | 277 | 24.8 | 277 | 522 | yes |
| design2 | 418 | 406 | 279 | 24.8 | 279 | 523 |  |
| design3 | 429 | 418 | 286 | 24.7 | 286 | 539 |  |

## Wiring of the written design

The wiring table against the extraction of the written design's layout, node by node, beside the first cell's extraction.

| Node | Wiring table (fF) | Extracted (fF) | Gap | First cell, extracted (fF) |
|---|---|---|---|---|
| DP | 9.91 | 9.92 | -0% | 11.67 |
| LP | 2.96 | 2.99 | -1% | 8.22 |
| TAIL | 15.12 | 15.18 | -0% | 14.79 |
| OUTP | 0.65 | 0.66 | -3% | 3.08 |
| CLK | 17.24 | 17.31 | -0% | 17.02 |
| INP | 6.43 | 6.44 | -0% | 5.83 |
