<!-- Written by make study (tclsh sizer/study.tcl) from doc/offset_study.template.md on commit @COMMIT@. Edit the template. -->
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

@ATTEMPTS@

## Predicted front

The engine's models with the wiring table, scaled by its ngspice checks of the last `make size`. The scan takes every latch NMOS and input choice of the kit's search grid on the written design's other devices. It covers @SCANNED@ designs. A model refused @REFUSED@ of them, which it cannot solve, such as a design whose input devices are off at the low common mode, and @HELD@ of the others hold decision time at 700 ps at the slow corners. The front below keeps the designs that no other design beats in both offset and energy.

@FRONT@

![Offset sigma against energy and decision time](offset_study.svg)

The plot shows the scanned designs that hold decision time (grey), the predicted front (line), the attempts after extraction (squares) and the limits (dashed).

## Checked designs

The engine's short list, run in ngspice on the schematic, with its predictions for the extracted cell. The Monte Carlo of the written design on the schematic at tt gave @MONTECARLO@, with seed 1221.

@CHECKED@

## Wiring of the written design

The wiring table against the extraction of the written design's layout, node by node, beside the first cell's extraction.

@NODES@
