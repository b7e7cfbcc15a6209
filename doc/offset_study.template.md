<!-- Written by make study (tclsh sizer/study.tcl) from doc/offset_study.template.md on commit @COMMIT@. Edit the template. -->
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

@ATTEMPTS@

## Predicted front

The engine's models with the wiring table, scaled by its ngspice checks of the last `make size`. The scan takes every latch NMOS and input choice of the kit's search grid on the written design's other devices. It covers @SCANNED@ designs, and @HELD@ of them hold decision time at 700 ps at the slow corners. The front below keeps the designs that no other design beats in both offset and energy.

@FRONT@

![Offset sigma against energy and decision time](offset_study.svg)

The plot shows the scanned designs that hold decision time (grey), the predicted front (line), the attempts after extraction (squares) and the limits (dashed).

## Checked designs

The engine's short list, run in ngspice on the schematic, with its predictions for the extracted cell. The Monte Carlo of the written design on the schematic at tt gave @MONTECARLO@, with seed 1221.

@CHECKED@

## Wiring of the written design

The wiring table against the extraction of the written design's layout, node by node, beside the first cell's extraction.

@NODES@
