<!-- Written by make study (tclsh sizer/study.tcl) from doc/offset_study.template.md on commit @COMMIT@. Edit the template. -->
# Offset study of the boosted comparator on SKY130

The boosted StrongARM takes a quarter of each input device onto CLK. That quarter carries most of the current at VCM = VDD/2, so the integration gain is near 1 and the mismatch of the latch NMOS and of the boost devices reaches the input almost undivided. This note sets the offset sigma against the energy at ff_hot and the decision time at the slow corners, and shows where the binding rows of the specification stop holding together.

## Result

No design of the engine's grid is predicted to meet every binding row on today's floorplan. The written design keeps decision time, cm_ratio and leakage, misses energy after extraction, and gives offset its figure at those rows. Neither miss is shown out of reach: that needs the bound of the plan ("Sizing engine"), which is not built yet, and the compact latch floorplan with the plan's node budgets is not drawn yet.

- Energy. The energy split (the note "Energy split") measures where the energy goes, path by path and wiring group by wiring group. On the cell that make size wrote on 56b6c85 the wiring of the latch nodes costs the most, then the clock's coupling and the outputs, and the input-pair drains less, so the earlier reading of this note, which put the wiring's cost on DP and DN, did not hold. The engine's energy model now counts each capacitor by the change of voltage across it and is held against that split.
- Offset falls with the area of the latch NMOS and of the input and boost devices, and each step costs energy and slow-corner decision time, as the front below shows. The 6 mV limit lies past the end of the grid.
- We gave up offset for energy. A SAR can calibrate a static offset, but it cannot win back energy or speed, so the engine ranks the rows that it keeps (decision time, cm_ratio, energy, leakage) before offset and noise. Between energy and decision time it keeps decision time within 90 % of its limit by prediction, because that row holds today and a miss after extraction would fail CI, and spends the rest on energy.
- The boost costs offset. The plan measured the standard StrongARM of equal dimensions at 4.2 mV over 16 samples, against 19.3 mV for the first boosted cell on the schematic. The engine has no model of the standard cell yet, so the front has no standard points.

## Attempts

Each attempt is a sizes file under `design/sky130/attempts/`, drawn by the layout generator, extracted, and judged by `signoff run` with the figures below. The written design is the committed `design/sky130/strongarm_boosted.sizes.tcl`. Offsets are over signoff's 40 samples.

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
