<!-- Written by make predictions (tclsh sizer/predictions.tcl) from doc/predictions.template.md on commit @COMMIT@. Edit the template. -->
# Predictions against ngspice

The sizing engine predicts the comparator's figures from the gm/ID tables, the fitted AVT and the wiring table, without a simulation. This note sets its predictions for the committed cell `design/sky130/strongarm_boosted.sizes.tcl` beside ngspice, on the schematic and on the extracted cell, and gives one hand calculation for each model. The table is compared and never gated. A section on SG13G2 sets the same models for its committed cell `design/sg13g2/strongarm_boosted.sizes.tcl` beside ngspice on the schematic alone, because its layout is not drawn yet.

## Models

| File | Predicts | How |
|---|---|---|
| `sizer/nodes.tcl` | capacitance of each node | Cgg, Cgd and Cdd per width from the tables at the node's bias, junctions scaled by drains per finger, the 20 fF loads, and the wiring table |
| `sizer/boost.tcl` | boost share | input and boost currents of one side at the tail voltage where they meet the tail current |
| `sizer/integration.tcl` | integration time and gain | the idle tail voltage, then the drains falling by the latch NMOS VT, t1 = Cp·VT/I, gain = ∫gm dt / Cp |
| `sizer/regeneration.tcl` | decision time, cm_ratio | latch start, τ = C/gm of the cross-coupled pair, t3 = τ·ln(swing / (gain × input)), and the output inverter driving 20 fF |
| `sizer/offset.tcl` | offset sigma | the Pelgrom sigma of each pair from the fitted AVT times its sensitivity (input 1, boost gm_boost/gm_input, latch NMOS 1/gain), calibrated by gate-shift runs |
| `sizer/noise.tcl` | noise estimate | thermal noise of the input and boost halves over the integration window, the latch pair through the same sensitivities, and the kT/C that the reset devices leave |
| `sizer/energy.tcl` | energy per comparison | every device and wiring capacitor by the change of voltage across it over five phases, charged by the path that feeds its net, and the crowbar of the latch and the inverters over the regeneration |
| `sizer/wiring.tcl` | wiring of each node | a linear form for each pair of nets in the strips, stubs and row length of the devices on one or both nets, fitted from 22 drawn and extracted variants by `make wiring`; a node's wiring is the sum of its pairs |

## Figures

The model on the schematic leaves the wiring out, and the model with wiring adds the committed wiring table. The ngspice figures are those of `signoff sim signoff/sky130.toml BENCH --corner CORNER`, with `--schematic` for the schematic, and 40 samples with seed 1221 for the offset. The decision model predicts the first edge after idle, while the bench prints the worse of the first and the steady cycle. The decision bench took +1 mV alone before c6dbc3f, so its figures of an earlier commit are of +1 mV. The noise bench is not built yet, so the noise estimate has no ngspice figure.

@FIGURES@

## Wiring

The wiring table against the extraction of the committed layout, per node, in fF of extracted capacitors on the net and its pieces.

@NODES@

## Offset calibration

One gate-shift run per pair and point, −10 mV in series with the gates of the P side, searched by `benches/offset.sp`. The points are the committed cell at tt and at ss_cold (finding E5) and `sizer/calibration/sky130/mid.sizes.tcl` at tt, none of which is one of the six variants that `tests/test_offset_model.tcl` holds the model against. The input, boost and latch NMOS sensitivities take the geometric mean of measured over model as a factor. The other pairs take the rms of their measured values as a constant, because their sign changes from point to point.

@CALIBRATION@

## SG13G2

The engine sized the SG13G2 cell, and no layout of it is drawn yet. The model on the schematic leaves the wiring out, beside `signoff sim signoff/sg13g2.toml BENCH --corner CORNER --schematic`, with 40 samples and seed 1221 for the offset. The ss_cold offset is the locked row `offset_sigma` as `signoff sim` prints it at ss_cold, as on SKY130, since the project's own stretch row of the offset at ss_cold moved to `make mc-full`.

The model with wiring does not use an SG13G2 wiring table, because there is none. Its wiring is SKY130's wiring table evaluated on the committed SKY130 cell, by partner net, and scaled by 0.9163, the ratio of the kits' metal capacitance per length. No extracted figure exists, so that column has no ngspice figure and no gap. The noise bench is not built yet, so the noise estimate has no ngspice figure either.

@SG13G2_FIGURES@

The offset model is calibrated as on SKY130, by one gate-shift run per pair and point. `sizer/calibration` holds no SG13G2 cell, so the points are the committed cell at tt and at ss_cold alone. The offset rows are therefore predicted with a calibration fitted on the same cell.

@SG13G2_CALIBRATION@

## Hand calculations

Each is for the first sizing by hand, `design/sky130/attempts/first.sizes.tcl`, at tt, VCM = 0.9 V, wiring left out, with values read from the tables at grid points. The tests named with each hold the model to it.

**Boost share** (`models` tests). The drains at 1.49 V put VDS near 1.45 V, read at 1.35 V, VSB 0, nfet_01v8 at L 0.3 µm. The input at VGS 0.86 V carries 17.55 µA/µm × 6 µm = 105.3 µA, with gm/ID 8.616 S/A, so gm = 0.907 mS. The boost at VGS 1.76 V carries 284.1 µA/µm × 2 µm = 568.2 µA. The side current is 673.5 µA and the share 568.2 / 673.5 = 0.844. The tail in triode, 32 µm at 59.17 µA/µm per 50 mV, carries 2 × 673.5 µA at 35.6 mV.

**Integration** (`models` tests), with CLK as a step. The drains sit at VDD − VT/2 = 1.487 V, with the latch NMOS VT of 0.626 V. Cp is the input drains 2.975 fF, the boost drains 0.999 fF, the latch NMOS source 1.283 fF and the reset drain 0.281 fF, 5.54 fF in all. So t1 = 5.54 fF × 0.626 V / 673.5 µA = 5.15 ps, and the gain is 0.907 mS × 0.626 V / 673.5 µA = 0.843.

**Regeneration** (`models` tests). At the balanced point, LP about 0.83 V, the latch PMOS carries 65.3 µA with gm_p 0.195 mS and gds_p 18.5 µS, and the latch NMOS gm_n 0.585 mS and gds_n 32.8 µS. The input pair in triode, 2.18 mS, keeps 0.779 of gm_n − gds_n, so gm = 0.779 × 0.552 + 0.195 − 0.0185 = 0.607 mS. The latch node carries 12.24 fF of drains, gates and gate-drain terms, so τ = 12.24 fF / 0.607 mS = 20.2 ps. The output inverter PMOS, 170.2 µA, charges 21.42 fF to VDD/2 in 113.2 ps.

**Energy** (`energy_model` tests). The 20 fF load of the output that rises takes 20 fF × 1.8 V × 1.8 V = 64.8 fJ, all on INVPP, and the load of the output that stays low takes nothing. A 1 fF coupling between DP and DN, which rise together, takes nothing from their reset PMOS, and one between LP and OUTP, which move apart, takes 1 fF × 3.6 V = 3.6 fC from RESETLP.

**Offset** (`offset_model.pelgrom_input_pair_by_hand`). The fitted AVT of nfet_01v8 is 7.645 mV·µm, and one side of the input pair is 6 µm at L 0.3 µm, so sigma = 7.645 / √(6 × 0.3) = 5.698 mV at a sensitivity of 1.

**Noise** (`offset_model.noise_by_hand`), γ = 1, kT = 4.144e-21 J, gm_input 0.924 mS, gm_boost 0.749 mS, Cp 5.479 fF, gain G 1.159, latch sensitivity s = 1/G = 0.863.

| Term | Formula | Result |
|---|---|---|
| input | 4kT/(G·Cp) | 2.610e-6 V², 1.615 mV |
| boost | × gm_boost/gm_input (0.811) | 1.455 mV |
| latch NMOS | 2kT·gm_n·s²/(gm·C) | 0.708 mV |
| latch PMOS | 2kT·gm_p·s²/(gm·C) | 0.395 mV |
| reset drain | 2kT/C/G², C = 5.337 fF | 1.075 mV |
| reset latch | 2kT·s²/C, C = 6.932 fF | 0.943 mV |
| total | | 7.429e-6 V², 2.726 mV rms |

**Wiring** (`wiring` tests). DP carries 4.98 µm of strips, 11 stubs and 13.99 µm of row. Its pair with VSS is fitted on these, so the table gives 0.439 + 0.0144 × 11 + 0.0324 × 13.99 = 1.05 fF (the strips take no coefficient), and DP's eleven pairs add up to 11.40 fF.

### SG13G2

Each is for the hand sizes of the plan, `design/sg13g2/attempts/first.sizes.tcl`, at tt, VDD = 1.2 V, VCM = 0.6 V, wiring left out, with values read from the SG13G2 tables at grid points. The tail node sits at 0.133 V, inside the first VSB step of 0.3 V, where the input devices change their current by a third, so a bias between two grid points is read between them in proportion. The `models_sg13g2` tests hold the models to each within 5 %, and within 0.1 % where every value lies on the grid.

**Boost share** (`models_sg13g2.hand_share_tt`). The latch NMOS VT of 0.457 V puts the drains at 1.2 − 0.457 / 2 = 0.9715 V, and VDS is read at 0.9 V, sg13_lv_nmos at L 0.2 µm. The input at VGS 0.467 V carries 7.996 µA/µm × 6 µm = 47.98 µA, with gm/ID 13.09 S/A, so gm = 0.628 mS. The boost at VGS 1.067 V carries 256.4 µA/µm × 2 µm = 512.7 µA. The side current is 560.7 µA and the share 512.7 / 560.7 = 0.914. The tail, 8 µm at L 0.13 µm, lies between 68.23 µA/µm at VDS 0.05 V and 277.0 µA/µm at 0.3 V, so it carries 2 × 560.7 µA at 0.136 V.

**Integration** (`models_sg13g2.hand_integration_tt`), with CLK as a step. Cp is the input drains 3.974 fF, the boost drains 1.488 fF, the latch NMOS source 1.755 fF and the reset drain 0.779 fF, 7.996 fF in all. So t1 = 7.996 fF × 0.457 V / 560.7 µA = 6.52 ps, and the gain is 0.628 mS × 0.457 V / 560.7 µA = 0.512.

**Regeneration** (`models_sg13g2.hand_regeneration_tt`). At the balanced point, LP about 0.59 V, the latch PMOS carries 27.93 µA with gm_p 0.248 mS and gds_p 14.9 µS, and the latch NMOS gm_n 0.310 mS and gds_n 17.8 µS. The input pair in triode, 3.62 mS, keeps 0.917 of gm_n − gds_n, so gm = 0.917 × 0.292 + 0.248 − 0.0149 = 0.501 mS. The latch node carries 16.43 fF of drains, gates and gate-drain terms, so τ = 16.43 fF / 0.501 mS = 32.8 ps.

**Decision time** (`models_sg13g2.hand_output_tt` and `hand_decision_tt`). The output inverter PMOS carries 196.93 µA/µm × 2 µm = 393.87 µA at VSG 1.2 V and VSD 0.9 V, and charges 22.49 fF (the 20 fF load and 2.49 fF of drains) to VDD/2 in 34.26 ps. Its NMOS would carry 3 % less. The bench's 50 ps clock edge and the tail's fall from idle have no hand form, so the integration phase of 25.2 ps, its gain of 0.556 and the latch start of 15.6 ps are the model's. Regeneration then takes 32.8 ps × ln(0.6 V / (0.556 × 1 mV)) = 229.0 ps, and the decision time is 25.2 + 15.6 + 229.0 + 34.3 = 304.1 ps, against 302.0 ps from the model.

**Energy** (`models_sg13g2.hand_load_on_rising_output`). The 20 fF load of the output that rises takes 20 fF × 1.2 V × 1.2 V = 28.8 fJ, all on INVPP, and the load of the output that stays low takes nothing.

**Offset** (`models_sg13g2.pelgrom_input_pair_by_hand`). The fitted AVT of sg13_lv_nmos is 5.883 mV·µm, and one side of the input pair is 6 µm at L 0.2 µm, so sigma = 5.883 / √(6 × 0.2) = 5.371 mV at a sensitivity of 1.

**Noise** (`models_sg13g2.noise_by_hand`), γ = 1, kT = 4.144e-21 J, gm_input 0.614 mS, gm_boost 1.260 mS, Cp 8.082 fF, gain G 0.556, latch sensitivity s = 1/G = 1.799, gm of the latch 0.506 mS with gm_n 0.316 mS and gm_p 0.249 mS, latch node 16.43 fF.

| Term | Formula | Result |
|---|---|---|
| input | 4kT/(G·Cp) | 3.690e-6 V², 1.921 mV |
| boost | × gm_boost/gm_input (2.053) | 2.752 mV |
| latch NMOS | 2kT·gm_n·s²/(gm·C) | 1.011 mV |
| latch PMOS | 2kT·gm_p·s²/(gm·C) | 0.896 mV |
| reset drain | 2kT/C/G², C = 7.804 fF | 1.854 mV |
| reset latch | 2kT·s²/C, C = 11.13 fF | 1.552 mV |
| total | | 1.894e-5 V², 4.352 mV rms |
