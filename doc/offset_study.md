<!-- Written by make study (tclsh sizer/study.tcl) from doc/offset_study.template.md on commit d18c3ec. Edit the template. -->
# Offset study of the boosted comparator on SKY130

The boosted StrongARM takes a quarter of each input device onto CLK. That quarter carries most of the current at VCM = VDD/2, so the integration gain is near 1 and the mismatch of the latch NMOS and of the boost devices reaches the input almost undivided. This note sets the offset sigma against the energy at ff_hot and the decision time at the slow corners, and shows where the binding rows of the specification stop holding together.

## Result

No design of the engine's grid meets every binding row. Energy is out of reach at every size that the grid holds, and offset is out of reach at any energy that the grid reaches. The written design keeps decision time, cm_ratio and leakage, comes closest to the energy limit, and gives offset its best figure at those rows.

- Energy is out of reach because of the wiring. No scanned design that holds decision time is predicted under 375 fJ at its worst corner once extracted, and the written design measured 363 fJ at ff_hot, against 300 fJ. The wiring table puts 11.5 fF on each input-pair drain and 8 fF on each latch node of the written design, little under the first cell's, because most of it is the routing of the floorplan and not the devices. By the engine's energy model with and without the wiring table, that wiring switches about 115 fJ per comparison on the written design. Only a floorplan with shorter routes for DP, DN, LP and LN can win the energy back.
- Offset falls with the area of the latch NMOS and of the input and boost devices, and each step costs energy and slow-corner decision time. The predicted front runs from about 25 mV at 375 fJ to 13 mV at 500 fJ, where the decision time reaches 680 ps at the slow corners. The wide-latch attempt measured 16.2 mV at 441 fJ and 661 ps after extraction. The 6 mV limit lies far past the end of the grid.
- The offset model reads under signoff's figures on the attempts, by 22 % on the written design (24.9 against 32.0 mV). Part of that is the spread of 40 samples, about 11 % of a sigma, since the Monte Carlo of make size and signoff draw different samples.
- We gave up offset for energy. A SAR can calibrate a static offset, but it cannot win back energy or speed, so the engine ranks the rows that it keeps (decision time, cm_ratio, energy, leakage) before offset and noise. Between energy and decision time it keeps decision time within 90 % of its limit by prediction, because that row holds today and a miss after extraction would fail CI, and spends the rest on energy. The written design measured 662 ps at ss_hot against 624 ps predicted, 5 % under the limit.
- The boost costs offset. The plan measured the standard StrongARM of equal dimensions at 4.2 mV over 16 samples, against 19.3 mV for the first boosted cell on the schematic. The engine has no model of the standard cell yet, so the front has no standard points.

## Attempts

Each attempt is a sizes file under `design/sky130/attempts/`, drawn by the layout generator, extracted, and judged by `signoff run` with the figures below. The written design is the committed `design/sky130/strongarm_boosted.sizes.tcl`. Offsets are over signoff's 40 samples.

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
| written | 95712a2 | tt | 530 | 1.13 | 329 | 0.0102 |
| written | 95712a2 | ss_cold | 653 | 1.18 | 302 | 0.00055 |
| written | 95712a2 | ss_hot | 662 | 1.18 | 335 | 0.11 |
| written | 95712a2 | ff_hot | 438 | 1.11 | 363 | 3.67 |

| Attempt | Sizes | offset sigma tt (mV) | offset mean tt (mV) | offset sigma ss_cold (mV) | Command |
|---|---|---|---|---|---|
| first | `design/sky130/attempts/first.sizes.tcl` | 22.6 | -0.72 | 29.9 | `signoff run signoff/sky130.toml` |
| wide_latch | `design/sky130/attempts/wide_latch.sizes.tcl` | 16.2 | 3.07 | 20.5 | `signoff run signoff/sky130.toml --only drc,lvs,pex,spec, with design/sky130/attempts/wide_latch.sizes.tcl copied over design/sky130/strongarm_boosted.sizes.tcl` |
| written | `design/sky130/strongarm_boosted.sizes.tcl` | 32.0 | 5.33 | 42.1 | `signoff run signoff/sky130.toml, in .ci/run on a clean clone` |

## Predicted front

The engine's models with the wiring table, scaled by its ngspice checks of the last `make size`. The scan takes every latch NMOS and input choice of the kit's search grid on the written design's other devices. It covers 408 designs, and 115 of them hold decision time at 700 ps at the slow corners. The front below keeps the designs that no other design beats in both offset and energy.

| Offset (mV) | Energy (fJ) | Decision time (ps) | Latch NMOS | Input |
|---|---|---|---|---|
| 24.9 | 375 | 640 | nfet_01v8_lvt, 2 × 0.6 / 0.15 | 6 units of 2 × 0.42 / 0.3 |
| 24.9 | 379 | 665 | nfet_01v8_lvt, 2 × 0.6 / 0.15 | 6 units of 2 × 0.42 / 0.4 |
| 20.4 | 389 | 608 | nfet_01v8_lvt, 2 × 1.0 / 0.15 | 6 units of 2 × 0.42 / 0.3 |
| 20.1 | 393 | 636 | nfet_01v8_lvt, 2 × 1.0 / 0.15 | 6 units of 2 × 0.42 / 0.4 |
| 17.7 | 396 | 694 | nfet_01v8_lvt, 2 × 1.0 / 0.25 | 6 units of 2 × 0.42 / 0.3 |
| 17.6 | 413 | 634 | nfet_01v8_lvt, 4 × 0.75 / 0.15 | 6 units of 2 × 0.42 / 0.3 |
| 17.5 | 417 | 667 | nfet_01v8_lvt, 2 × 1.0 / 0.25 | 6 units of 2 × 0.6 / 0.3 |
| 17.2 | 417 | 667 | nfet_01v8_lvt, 4 × 0.75 / 0.15 | 6 units of 2 × 0.42 / 0.4 |
| 17.1 | 422 | 686 | nfet_01v8_lvt, 2 × 1.0 / 0.25 | 6 units of 2 × 0.6 / 0.4 |
| 16.1 | 429 | 645 | nfet_01v8_lvt, 4 × 1.0 / 0.15 | 6 units of 2 × 0.42 / 0.3 |
| 15.5 | 433 | 682 | nfet_01v8_lvt, 4 × 1.0 / 0.15 | 6 units of 2 × 0.42 / 0.4 |
| 15.2 | 446 | 683 | nfet_01v8_lvt, 4 × 0.75 / 0.25 | 6 units of 2 × 0.6 / 0.3 |
| 13.8 | 466 | 685 | nfet_01v8_lvt, 4 × 1.0 / 0.25 | 6 units of 2 × 0.6 / 0.3 |
| 13.3 | 500 | 681 | nfet_01v8_lvt, 4 × 1.0 / 0.25 | 6 units of 2 × 0.84 / 0.4 |

![Offset sigma against energy and decision time](offset_study.svg)

The plot shows the scanned designs that hold decision time (grey), the predicted front (line), the attempts after extraction (squares) and the limits (dashed).

## Checked designs

The engine's short list, run in ngspice on the schematic, with its predictions for the extracted cell. The Monte Carlo of the written design on the schematic at tt gave 24.9 mV sigma and -9.52 mV mean over 40 samples, with seed 1221.

| Design | tdec_ps ss_cold | tdec_ps ss_hot | energy_fj ff_hot | Predicted offset (mV) | Predicted energy, extracted (fJ) | Predicted decision time, extracted (ps) | Written |
|---|---|---|---|---|---|---|---|
| design1 | 371 | 373 | 242 | 24.9 | 376 | 624 | yes |
| design2 | 394 | 407 | 247 | 29.2 | 379 | 638 |  |

## Wiring of the written design

The wiring table against the extraction of the written design's layout, node by node, beside the first cell's extraction.

| Node | Wiring table (fF) | Extracted (fF) | Gap | First cell, extracted (fF) |
|---|---|---|---|---|
| DP | 11.52 | 11.51 | +0% | 11.67 |
| LP | 8.04 | 8.15 | -1% | 8.22 |
| TAIL | 14.64 | 14.59 | +0% | 14.79 |
| OUTP | 3.06 | 3.06 | +0% | 3.08 |
| CLK | 16.95 | 16.96 | -0% | 17.02 |
| INP | 5.86 | 5.82 | +1% | 5.83 |
