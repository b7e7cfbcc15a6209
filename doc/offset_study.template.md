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

Each attempt is a sizes file under `design/sky130/attempts/`, drawn by the layout generator of the commit in its row, extracted, and judged by `signoff run` with the figures below. The written design is the committed `design/sky130/strongarm_boosted.sizes.tcl`. Offsets are over signoff's 40 samples. Decision times here are of +1 mV, the decision bench's only sign before c6dbc3f.

@SKY130_ATTEMPTS@

## Predicted front

The engine's models with the wiring table, scaled by its ngspice checks of the last `make size`. The scan takes every latch NMOS and input choice of the kit's search grid on the written design's other devices. It covers @SKY130_SCANNED@ designs. A model refused @SKY130_REFUSED@ of them, which it cannot solve, such as a design whose input devices are off at the low common mode, and @SKY130_HELD@ of the others hold decision time at @SKY130_TIME_LIMIT@ ps at the slow corners. The front below keeps the designs that no other design beats in both offset and energy.

@SKY130_FRONT@

![Offset sigma against energy and decision time](offset_study.svg)

The plot shows the scanned designs that hold decision time (grey), the predicted front (line), the attempts after extraction (squares) and the limits (dashed).

## Checked designs

The engine's short list, run in ngspice on the schematic, with its predictions for the extracted cell. The Monte Carlo of the written design on the schematic at tt gave @SKY130_MONTECARLO@, with seed 1221.

@SKY130_CHECKED@

## Wiring of the written design

The wiring table against the extraction of the written design's layout, node by node, beside the first cell's extraction.

@SKY130_NODES@

# Offset study of the boosted comparator on SG13G2

The same boosted StrongARM on SG13G2 at 1.2 V, sized by the engine, against the limits of the kit's locked limits file: decision time @SG13G2_TIME_LIMIT@ ps at every corner, energy @SG13G2_ENERGY_LIMIT@ fJ and offset sigma @SG13G2_OFFSET_LIMIT@ mV. The kit has no layout yet. Every attempt is therefore judged on the schematic, where signoff holds each row's item ROW/schematic to the limit, and the engine predicts with borrowed wiring: the SKY130 wiring table on the committed SKY130 cell, by partner net, scaled by the ratio of the kits' metal capacitance per length.

## Result

On the schematic the written design meets @SG13G2_MET@ at every corner and misses @SG13G2_MISSED@. Noise is not judged, since its bench is not built yet. That miss of offset is not shown out of reach: that needs the bound of the plan ("Sizing engine"), which is not built yet.

- The borrowed wiring turns the schematic's pass on decision time into a predicted miss. With it the engine predicts @SG13G2_PREDICTED_TIME@ for the written design, where its schematic takes @SG13G2_RECORDED_TIME@. No scanned design holds decision time by prediction, the fastest taking @SG13G2_FASTEST@ ps. The borrowed wiring is the same for every SG13G2 design, since it is the SKY130 cell's, so it neither grows with larger devices nor shrinks with smaller ones. Whether the drawn SG13G2 cell lies nearer the schematic or the prediction is known only once it is drawn and extracted.
- The borrowed wiring also raises the predicted offset, because the model takes a lower integration gain with it, so that the latch NMOS mismatch counts for more. The engine's models of the last `make sized-sg13g2` give the written design @SG13G2_MODEL_OFFSET@ mV on the schematic and @SG13G2_PREDICTED_OFFSET@ mV with the wiring, against @SG13G2_RECORDED_OFFSET@ mV from signoff on the schematic.
- Offset falls with the area of the latch NMOS and of the input and boost devices, and each step costs energy and decision time, as on SKY130. The wide_latch attempt takes the written design's latch NMOS from two fingers to four and its input and boost devices from L 0.2 to 0.3 um. On the schematic that lowers the offset from 26.6 to 17.4 mV for 142 fJ against 114 fJ at ff_hot and 484 ps against 473 ps at ss_cold, both still inside their limits. The 6 mV limit lies past the end of the grid.
- The hand sizes of the plan miss decision time at ss_cold on the schematic, and have the largest offset of the three.
- Each attempt lies below the engine's prediction for its own sizes in offset, energy and decision time, as the table of predictions under Attempts shows, since the schematic carries no wiring.

## Attempts

Each attempt is a sizes file under `design/sg13g2/attempts/`, judged on the schematic by `signoff run` with its sizes copied over `design/sg13g2/strongarm_boosted.sizes.tcl`, with the figures below. The written design is the committed `design/sg13g2/strongarm_boosted.sizes.tcl`. Offsets are over signoff's 40 samples. Decision times here are of +1 mV, the decision bench's only sign before c6dbc3f. Signoff gave the first attempt no offset at ss_cold, a stretch row, because 2 of its 40 runs there printed none.

@SG13G2_ATTEMPTS@

The engine's models with the borrowed wiring, scaled as for the front below, predict each attempt's own sizes as follows, beside its figures on the schematic. Offset is at tt, energy and decision time at their worst corners, the predictions at the corners that the engine screens (ff_hot for energy, ss_hot and ss_cold for decision time).

@SG13G2_PREDICTED_ATTEMPTS@

## Predicted front

The engine's models with the borrowed wiring, scaled by its ngspice checks of the last `make size`. The scan takes every latch NMOS and input choice of the kit's search grid on the written design's other devices. It covers @SG13G2_SCANNED@ designs. A model refused @SG13G2_REFUSED@ of them, each a design whose input devices it finds off at the low common mode or at VDD/2 with the written design's tail. @SG13G2_FRONT_SCOPE@

@SG13G2_FRONT@

![Offset sigma of SG13G2 against energy and decision time](offset_study_sg13g2.svg)

The plot shows the scanned designs (grey), the predicted front (line), the attempts on the schematic (squares) and the limits (dashed). The attempts carry no wiring and the scanned designs carry the borrowed wiring, so the squares are not points of the same model as the line. The table of the attempts above sets each beside its own prediction.

## Checked designs

The engine's short list, run in ngspice on the schematic, with its predictions with the borrowed wiring. The Monte Carlo of the written design on the schematic at tt gave @SG13G2_MONTECARLO@, with seed 1221.

@SG13G2_CHECKED@

## Borrowed wiring

The wiring that the engine adds to each node of every SG13G2 design, beside the SKY130 table on the committed SKY130 cell that it is scaled from.

@SG13G2_NODES@
