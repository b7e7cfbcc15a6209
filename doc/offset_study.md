<!-- Written by make study (tclsh sizer/study.tcl) from doc/offset_study.template.md on commit d141ea4. Edit the template. -->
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

Each attempt is a sizes file under `design/sky130/attempts/`, drawn by the layout generator of the commit in its row, extracted, and judged by `signoff run` with the figures below. The written design is the committed `design/sky130/strongarm_boosted.sizes.tcl`. Offsets are over signoff's 40 samples. Decision times here are of +1 mV, the decision bench's only sign before c6dbc3f.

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

# Offset study of the boosted comparator on SG13G2

The same boosted StrongARM on SG13G2 at 1.2 V, sized by the engine, against the limits of the kit's locked limits file: decision time 500 ps at every corner, energy 150 fJ and offset sigma 6 mV. The kit has no layout yet. Every attempt is therefore judged on the schematic, where signoff holds each row's item ROW/schematic to the limit, and the engine predicts with borrowed wiring: the SKY130 wiring table on the committed SKY130 cell, by partner net, scaled by the ratio of the kits' metal capacitance per length.

## Result

On the schematic the written design meets decision_time, cm_ratio, energy and leakage at every corner and misses offset_sigma (26.6 mV at tt against 6 mV). Noise is not judged, since its bench is not built yet. That miss of offset is not shown out of reach: that needs the bound of the plan ("Sizing engine"), which is not built yet.

- The borrowed wiring turns the schematic's pass on decision time into a predicted miss. With it the engine predicts 580 ps at ss_cold for the written design, where its schematic takes 473 ps. No scanned design holds decision time by prediction, the fastest taking 582 ps. The borrowed wiring is the same for every SG13G2 design, since it is the SKY130 cell's, so it neither grows with larger devices nor shrinks with smaller ones. Whether the drawn SG13G2 cell lies nearer the schematic or the prediction is known only once it is drawn and extracted.
- The borrowed wiring also raises the predicted offset, because the model takes a lower integration gain with it, so that the latch NMOS mismatch counts for more. The engine's models of the last `make sized-sg13g2` give the written design 27.5 mV on the schematic and 34.2 mV with the wiring, against 26.6 mV from signoff on the schematic.
- Offset falls with the area of the latch NMOS and of the input and boost devices, and each step costs energy and decision time, as on SKY130. The wide_latch attempt takes the written design's latch NMOS from two fingers to four and its input and boost devices from L 0.2 to 0.3 um. On the schematic that lowers the offset from 26.6 to 17.4 mV for 142 fJ against 114 fJ at ff_hot and 484 ps against 473 ps at ss_cold, both still inside their limits. The 6 mV limit lies past the end of the grid.
- The hand sizes of the plan miss decision time at ss_cold on the schematic, and have the largest offset of the three.
- Each attempt lies below the engine's prediction for its own sizes in offset, energy and decision time, as the table of predictions under Attempts shows, since the schematic carries no wiring.

## Attempts

Each attempt is a sizes file under `design/sg13g2/attempts/`, judged on the schematic by `signoff run` with its sizes copied over `design/sg13g2/strongarm_boosted.sizes.tcl`, with the figures below. The written design is the committed `design/sg13g2/strongarm_boosted.sizes.tcl`. Offsets are over signoff's 40 samples. Decision times here are of +1 mV, the decision bench's only sign before c6dbc3f. Signoff gave the first attempt no offset at ss_cold, a stretch row, because 2 of its 40 runs there printed none.

| Attempt | Commit | Corner | tdec_ps | cm_ratio | energy_fj | leakage_na |
|---|---|---|---|---|---|---|
| first | 157f194 | tt | 322 | 1.19 | 126 | 0.481 |
| first | 157f194 | ss_cold | 563 | 1.46 | 113 | 0.0382 |
| first | 157f194 | ss_hot | 410 | 1.2 | 122 | 0.472 |
| first | 157f194 | ff_hot | 230 | 1.11 | 141 | 23.3 |
| wide_latch | 157f194 | tt | 335 | 1.15 | 122 | 0.302 |
| wide_latch | 157f194 | ss_cold | 484 | 1.24 | 106 | 0.0171 |
| wide_latch | 157f194 | ss_hot | 436 | 1.17 | 118 | 0.316 |
| wide_latch | 157f194 | ff_hot | 266 | 1.11 | 142 | 16.9 |
| written | 157f194 | tt | 319 | 1.15 | 101 | 0.298 |
| written | 157f194 | ss_cold | 473 | 1.3 | 89.7 | 0.0171 |
| written | 157f194 | ss_hot | 414 | 1.16 | 98.1 | 0.31 |
| written | 157f194 | ff_hot | 250 | 1.1 | 114 | 16.7 |

| Attempt | Sizes | offset sigma tt (mV) | offset mean tt (mV) | offset sigma ss_cold (mV) | Command |
|---|---|---|---|---|---|
| first | `design/sg13g2/attempts/first.sizes.tcl` | 35.3 | 4.39 | not measured | `signoff run signoff/sg13g2.toml --only spec -j 2, with design/sg13g2/attempts/first.sizes.tcl copied over design/sg13g2/strongarm_boosted.sizes.tcl` |
| wide_latch | `design/sg13g2/attempts/wide_latch.sizes.tcl` | 17.4 | 1.65 | 26.5 | `signoff run signoff/sg13g2.toml --only spec -j 2, with design/sg13g2/attempts/wide_latch.sizes.tcl copied over design/sg13g2/strongarm_boosted.sizes.tcl` |
| written | `design/sg13g2/strongarm_boosted.sizes.tcl` | 26.6 | 2.67 | 53.4 | `signoff run signoff/sg13g2.toml -j 2` |

The engine's models with the borrowed wiring, scaled as for the front below, predict each attempt's own sizes as follows, beside its figures on the schematic. Offset is at tt, energy and decision time at their worst corners, the predictions at the corners that the engine screens (ff_hot for energy, ss_hot and ss_cold for decision time).

| Attempt | Offset (mV) | Predicted offset (mV) | Energy (fJ) | Predicted energy (fJ) | Decision time (ps) | Predicted decision time (ps) |
|---|---|---|---|---|---|---|
| first | 35.3 | 45.0 | 141 | 159 | 563 | 759 |
| wide_latch | 17.4 | 20.9 | 142 | 151 | 484 | 624 |
| written | 26.6 | 34.2 | 114 | 127 | 473 | 603 |

## Predicted front

The engine's models with the borrowed wiring, scaled by its ngspice checks of the last `make size`. The scan takes every latch NMOS and input choice of the kit's search grid on the written design's other devices. It covers 216 designs. A model refused 96 of them, each a design whose input devices it finds off at the low common mode or at VDD/2 with the written design's tail. None of the others holds decision time at 500 ps at the slow corners by prediction, the fastest taking 582 ps, so the front below is taken over every design that a model solved. It keeps those that no other design beats in both offset and energy.

| Offset (mV) | Energy (fJ) | Decision time (ps) | Latch NMOS | Input |
|---|---|---|---|---|
| 60.9 | 111 | 790 | sg13_lv_nmos, 2 × 0.5 / 0.13 | 6 units of 2 × 0.3 / 0.15 |
| 46.4 | 112 | 753 | sg13_lv_nmos, 2 × 0.5 / 0.13 | 6 units of 2 × 0.3 / 0.2 |
| 38.4 | 116 | 731 | sg13_lv_nmos, 2 × 0.5 / 0.13 | 6 units of 2 × 0.3 / 0.3 |
| 34.8 | 120 | 703 | sg13_lv_nmos, 2 × 1.0 / 0.13 | 6 units of 2 × 0.3 / 0.2 |
| 28.2 | 125 | 683 | sg13_lv_nmos, 2 × 1.0 / 0.13 | 6 units of 2 × 0.3 / 0.3 |
| 27.6 | 131 | 588 | sg13_lv_nmos, 2 × 1.0 / 0.2 | 6 units of 2 × 0.3 / 0.3 |
| 23.8 | 132 | 689 | sg13_lv_nmos, 4 × 0.75 / 0.13 | 6 units of 2 × 0.3 / 0.3 |
| 21.3 | 140 | 709 | sg13_lv_nmos, 4 × 1.0 / 0.13 | 6 units of 2 × 0.3 / 0.3 |
| 20.9 | 151 | 624 | sg13_lv_nmos, 4 × 1.0 / 0.2 | 6 units of 2 × 0.3 / 0.3 |
| 20.2 | 167 | 631 | sg13_lv_nmos, 4 × 1.0 / 0.3 | 6 units of 2 × 0.3 / 0.3 |

![Offset sigma of SG13G2 against energy and decision time](offset_study_sg13g2.svg)

The plot shows the scanned designs (grey), the predicted front (line), the attempts on the schematic (squares) and the limits (dashed). The attempts carry no wiring and the scanned designs carry the borrowed wiring, so the squares are not points of the same model as the line. The table of the attempts above sets each beside its own prediction.

## Checked designs

The engine's short list, run in ngspice on the schematic, with its predictions with the borrowed wiring. The Monte Carlo of the written design on the schematic at tt gave 27.4 mV sigma and -3.37 mV mean over 40 samples, with seed 1221.

| Design | tdec_ps ss_cold | tdec_ps ss_hot | energy_fj ff_hot | Predicted offset (mV) | Predicted energy, borrowed wiring (fJ) | Predicted decision time, borrowed wiring (ps) | Written |
|---|---|---|---|---|---|---|---|
| design1 | 473 | 414 | 127 | 34.2 | 127 | 580 | yes |
| design2 | 506 | 452 | 125 | 37.6 | 125 | 638 |  |
| design3 | 456 | 437 | 167 | 21.4 | 167 | 551 |  |

## Borrowed wiring

The wiring that the engine adds to each node of every SG13G2 design, beside the SKY130 table on the committed SKY130 cell that it is scaled from.

| Node | SKY130 table on its written cell (fF) | Borrowed, scaled by 0.9163 (fF) |
|---|---|---|
| DP | 9.91 | 9.08 |
| LP | 2.96 | 2.71 |
| TAIL | 15.12 | 13.86 |
| OUTP | 0.65 | 0.59 |
| CLK | 17.24 | 15.80 |
| INP | 6.43 | 5.89 |
