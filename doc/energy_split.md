<!-- Written by make energy-split (tclsh sizer/energy_split.tcl measure for each cell, then tclsh sizer/energy_note.tcl) from doc/energy_split.template.md on commit 30a9135. Edit the template. -->
# Energy split

The comparator takes its energy from VDD through eight PMOS devices, the four reset devices, the latch PMOS pair and the output inverter PMOS pair. This note splits the energy per comparison at ff_hot by the path that the charge takes from VDD, on the schematic and on the extracted cell, and splits the wiring energy of the extracted cell by the group of nets that the wiring touches. It does so for the committed cell and for each reference cell, in this order: `design/sky130/strongarm_boosted.sizes.tcl`, `design/sky130/attempts/first.sizes.tcl`, `design/sky130/attempts/wide_latch.sizes.tcl`. The energy model's split (`energy::split` in `sizer/energy.tcl`) stands beside each figure. It is compared and never gated.

## Runs

Every run is the energy bench through the plain ngspice path at ff_hot, one thread per run, with the charge taken over the bench's own window, 15.9n to 19.9n. The schematic is the netlist of `emit/netlist.tcl`. The extracted cell is drawn by `layout/generate.tcl` and extracted by `signoff extract` with rc parasitics, as `make wiring` does, and held against the schematic's devices. Each cell has its own run folder under `build/energy_split/`, with every netlist and log.

**Decisions.** Each run reads OUTP and OUTN at the middle of the window, 17.9 ns, which is the end of the compare phase. The output above VDD/2 is the run's decision. A run where both or neither are above VDD/2 fails the tool.

**Paths.** A copy of the cell netlist puts a 0 V source in series with the VDD terminals of each device, and the bench measures the charge through each source. Devices are named by their schematic instance, found in the extracted netlist by model and by drain, gate and source nets, and the pieces of one instance add up. The bulk terminals on VDD form the path `bulk` and the VDD ends of the wiring capacitors the path `wiring`. The extraction's resistors join the pieces of VDD, so these two paths have one source for each piece of VDD that they sit on, where the elements meet the piece. A single source would short those resistors. Elements with every terminal on VDD exchange no charge with the rest of the cell and keep no source. Each path is VDD times its charge, and the paths of a run must add up to that run's total from VDD within 0.1 %, or the tool fails. The paths are taken at the bench's own input, 1 mV.

Over a whole period a capacitor to VDD gives back the charge that it took, so `bulk` and `wiring` stay near zero, and the wiring's energy shows in the device paths that charge it. The schematic has no wiring capacitors, so its `wiring` path is zero.

**Groups.** A group's share is the energy as extracted less the energy with the group's wiring capacitors at zero. Each run starts from the netlist as extracted, so no group's run holds another's zeroing. A capacitor between two groups counts in both, and `drain_coupling` zeroes only the capacitors between DP and DN.

**Two inputs.** At 1 mV the extracted cell's own layout offset can decide, so a run with a group's wiring at zero may raise the other output than the cell as extracted. Its share then holds a changed decision and a changed regeneration time besides the wiring's charge. We mark such a share with the output that its run raised. The extracted cell and every wiring run go again at 20 mV, where the input outweighs that offset, and the model is held against these shares as well, with `energy::split` at the same input.

**Model.** The engine's energy model (`sizer/energy.tcl`) counts every device capacitor and every wiring capacitor of the wiring table with the change of voltage across it over five phases: the rising clock edge, the fall to the latch's balanced point, the regeneration, the falling clock edge and the reset. Each end of a capacitor takes its charge from the path that feeds its net in that phase, so a coupling between nets that move together costs nothing and one between nets that move apart counts twice. The model adds the crowbar current of the latch and of the output inverters over the regeneration. The share of that current that the latch PMOS of the rising node carries is the one fitted figure, fitted on the schematic paths of the first and wide-latch cells. `tests/test_energy_model.tcl` holds the model against the measured split of the committed cell, which make size wrote on 56b6c85 and writes again with the repaired model, and of those two cells. Each path and group holds within 25 %, or within 2 % of the cell's energy where the measured figure is under 2 % of it, and each total holds within 10 %. The cases that miss stand in `tests/misses` with their figures.

Each gap is the model less the ngspice figure, in fJ and, where the ngspice figure is 1 fJ or more in size, in percent of it. The paths table has a gap for the schematic and one for the extracted cell.

## Committed cell `design/sky130/strongarm_boosted.sizes.tcl`

### Paths

| Path | Schematic (fJ) | Extracted (fJ) | Model, schematic (fJ) | Model, extracted (fJ) | Gap, schematic | Gap, extracted |
|---|---|---|---|---|---|---|
| LATCHPP | 15.1 | 28.3 | 14.0 | 28.2 | -1.1 fJ (-8 %) | -0.1 fJ (0 %) |
| LATCHPN | 24.0 | 46.6 | 26.9 | 50.9 | +2.9 fJ (+12 %) | +4.2 fJ (+9 %) |
| RESETLP | 42.3 | 69.3 | 37.9 | 61.1 | -4.4 fJ (-10 %) | -8.2 fJ (-12 %) |
| RESETLN | -5.9 | -12.4 | -6.0 | -11.4 | -0.1 fJ (-2 %) | +1.0 fJ (+8 %) |
| RESETDP | 43.9 | 65.3 | 37.6 | 61.1 | -6.3 fJ (-14 %) | -4.2 fJ (-6 %) |
| RESETDN | 43.9 | 68.8 | 45.1 | 68.7 | +1.2 fJ (+3 %) | -0.1 fJ (0 %) |
| INVPP | 72.2 | 85.4 | 75.0 | 91.9 | +2.8 fJ (+4 %) | +6.6 fJ (+8 %) |
| INVPN | 6.4 | 12.2 | 6.0 | 12.0 | -0.4 fJ (-6 %) | -0.1 fJ (-1 %) |
| bulk | -0.5 | 0.0 | -0.5 | -0.5 | -0.1 fJ | -0.5 fJ |
| wiring | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 fJ | 0.0 fJ |
| sum of paths | 241.5 | 363.4 | 236.0 | 362.1 | -5.6 fJ (-2 %) | -1.4 fJ (0 %) |
| from VDD | 241.5 | 363.4 | 236.0 | 362.1 | -5.6 fJ (-2 %) | -1.4 fJ (0 %) |

### Groups

| Group | Nets zeroed | Extracted share at 1 mV (fJ) | Model at 1 mV (fJ) | Gap at 1 mV | Extracted share at 20 mV (fJ) | Model at 20 mV (fJ) | Gap at 20 mV |
|---|---|---|---|---|---|---|---|
| latch | LP, LN | 70.6 | 78.1 | +7.5 fJ (+11 %) | 60.6 | 63.1 | +2.5 fJ (+4 %) |
| clock | CLK | 32.0 | 27.4 | -4.6 fJ (-14 %) | 19.4 | 26.0 | +6.6 fJ (+34 %) |
| output | OUTP, OUTN | 28.3 | 27.4 | -0.9 fJ (-3 %) | 26.5 | 25.7 | -0.8 fJ (-3 %) |
| drain | DP, DN | 17.1 (OUTN) | 46.3 | +29.2 fJ (+171 %) | 37.0 | 42.3 | +5.3 fJ (+14 %) |
| tail | TAIL | 3.9 | 11.7 | +7.8 fJ (+201 %) | 10.9 | 11.7 | +0.9 fJ (+8 %) |
| input | INP, INN | 12.7 | 5.6 | -7.1 fJ (-56 %) | 6.4 | 5.6 | -0.8 fJ (-12 %) |
| drain_coupling | DP to DN only | -1.6 | 0.7 | +2.2 fJ (+142 %) | 0.6 | 0.7 | +0.1 fJ |

### Totals

| Run | Input | ngspice (fJ) | Output high | Model (fJ) |
|---|---|---|---|---|
| schematic | 1 mV | 241.5 | OUTP | 236.0 |
| schematic, with the path sources | 1 mV | 241.5 | OUTP | not modelled |
| as extracted | 1 mV | 363.4 | OUTP | 362.1 |
| as extracted, with the path sources | 1 mV | 363.4 | OUTP | not modelled |
| every wiring capacitor at zero | 1 mV | 246.7 | OUTP | not modelled |
| every wiring capacitor halved | 1 mV | 304.5 | OUTP | not modelled |
| as extracted | 20 mV | 332.7 | OUTP | 330.9 |

## Reference cell `design/sky130/attempts/first.sizes.tcl`

### Paths

| Path | Schematic (fJ) | Extracted (fJ) | Model, schematic (fJ) | Model, extracted (fJ) | Gap, schematic | Gap, extracted |
|---|---|---|---|---|---|---|
| LATCHPP | 22.4 | 32.0 | 21.0 | 36.4 | -1.4 fJ (-6 %) | +4.4 fJ (+14 %) |
| LATCHPN | 34.1 | 52.4 | 36.6 | 60.5 | +2.5 fJ (+7 %) | +8.1 fJ (+15 %) |
| RESETLP | 53.3 | 80.3 | 47.3 | 70.9 | -6.0 fJ (-11 %) | -9.5 fJ (-12 %) |
| RESETLN | -8.2 | -13.6 | -7.8 | -12.2 | +0.4 fJ (+5 %) | +1.5 fJ (+11 %) |
| RESETDP | 52.6 | 74.7 | 47.0 | 70.8 | -5.5 fJ (-10 %) | -3.9 fJ (-5 %) |
| RESETDN | 50.0 | 74.7 | 50.6 | 74.5 | +0.6 fJ (+1 %) | -0.2 fJ (0 %) |
| INVPP | 72.2 | 84.9 | 75.1 | 90.4 | +2.9 fJ (+4 %) | +5.5 fJ (+7 %) |
| INVPN | 6.3 | 8.4 | 6.1 | 10.5 | -0.3 fJ (-4 %) | +2.1 fJ (+24 %) |
| bulk | -0.6 | 0.0 | -0.7 | -0.7 | -0.2 fJ | -0.7 fJ |
| wiring | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 fJ | 0.0 fJ |
| sum of paths | 282.0 | 393.8 | 275.2 | 401.1 | -6.9 fJ (-2 %) | +7.3 fJ (+2 %) |
| from VDD | 282.0 | 393.8 | 275.2 | 401.1 | -6.9 fJ (-2 %) | +7.3 fJ (+2 %) |

### Groups

| Group | Nets zeroed | Extracted share at 1 mV (fJ) | Model at 1 mV (fJ) | Gap at 1 mV | Extracted share at 20 mV (fJ) | Model at 20 mV (fJ) | Gap at 20 mV |
|---|---|---|---|---|---|---|---|
| latch | LP, LN | 69.1 | 77.4 | +8.3 fJ (+12 %) | 59.2 | 63.0 | +3.9 fJ (+7 %) |
| clock | CLK | 29.6 | 27.6 | -2.0 fJ (-7 %) | 19.6 | 26.2 | +6.7 fJ (+34 %) |
| output | OUTP, OUTN | 27.5 | 27.2 | -0.3 fJ (-1 %) | 26.4 | 25.5 | -0.8 fJ (-3 %) |
| drain | DP, DN | 33.4 (OUTN) | 46.5 | +13.0 fJ (+39 %) | 34.1 | 42.6 | +8.5 fJ (+25 %) |
| tail | TAIL | -8.3 | 12.0 | +20.3 fJ (+245 %) | 10.3 | 12.0 | +1.7 fJ (+17 %) |
| input | INP, INN | 11.2 | 5.7 | -5.5 fJ (-49 %) | 6.4 | 5.7 | -0.7 fJ (-11 %) |
| drain_coupling | DP to DN only | -0.9 | 0.7 | +1.6 fJ | 0.3 | 0.7 | +0.4 fJ |

### Totals

| Run | Input | ngspice (fJ) | Output high | Model (fJ) |
|---|---|---|---|---|
| schematic | 1 mV | 282.0 | OUTP | 275.2 |
| schematic, with the path sources | 1 mV | 282.0 | OUTP | not modelled |
| as extracted | 1 mV | 393.8 | OUTP | 401.1 |
| as extracted, with the path sources | 1 mV | 393.8 | OUTP | not modelled |
| every wiring capacitor at zero | 1 mV | 289.1 | OUTP | not modelled |
| every wiring capacitor halved | 1 mV | 339.1 | OUTP | not modelled |
| as extracted | 20 mV | 364.1 | OUTP | 365.0 |

## Reference cell `design/sky130/attempts/wide_latch.sizes.tcl`

### Paths

| Path | Schematic (fJ) | Extracted (fJ) | Model, schematic (fJ) | Model, extracted (fJ) | Gap, schematic | Gap, extracted |
|---|---|---|---|---|---|---|
| LATCHPP | 33.0 | 43.8 | 29.8 | 46.7 | -3.3 fJ (-10 %) | +2.9 fJ (+7 %) |
| LATCHPN | 48.9 | 68.4 | 47.1 | 73.8 | -1.7 fJ (-4 %) | +5.4 fJ (+8 %) |
| RESETLP | 66.0 | 93.0 | 59.7 | 85.2 | -6.3 fJ (-10 %) | -7.8 fJ (-8 %) |
| RESETLN | -14.8 | -21.2 | -15.6 | -21.1 | -0.8 fJ (-5 %) | 0.0 fJ (0 %) |
| RESETDP | 62.3 | 85.1 | 59.4 | 85.1 | -2.9 fJ (-5 %) | 0.0 fJ (0 %) |
| RESETDN | 52.2 | 75.6 | 51.9 | 77.2 | -0.3 fJ (-1 %) | +1.7 fJ (+2 %) |
| INVPP | 72.8 | 84.2 | 76.7 | 92.0 | +3.9 fJ (+5 %) | +7.8 fJ (+9 %) |
| INVPN | 10.0 | 12.3 | 7.7 | 12.1 | -2.3 fJ (-23 %) | -0.2 fJ (-2 %) |
| bulk | -0.5 | 0.0 | -0.7 | -0.7 | -0.2 fJ | -0.7 fJ |
| wiring | 0.0 | -0.1 | 0.0 | 0.0 | 0.0 fJ | +0.1 fJ |
| sum of paths | 329.8 | 441.1 | 316.0 | 450.2 | -13.8 fJ (-4 %) | +9.1 fJ (+2 %) |
| from VDD | 329.8 | 441.1 | 316.0 | 450.2 | -13.8 fJ (-4 %) | +9.1 fJ (+2 %) |

### Groups

| Group | Nets zeroed | Extracted share at 1 mV (fJ) | Model at 1 mV (fJ) | Gap at 1 mV | Extracted share at 20 mV (fJ) | Model at 20 mV (fJ) | Gap at 20 mV |
|---|---|---|---|---|---|---|---|
| latch | LP, LN | 47.5 (OUTN) | 84.6 | +37.1 fJ (+78 %) | 61.7 | 69.5 | +7.8 fJ (+13 %) |
| clock | CLK | 30.5 | 28.7 | -1.8 fJ (-6 %) | 18.5 | 27.3 | +8.8 fJ (+47 %) |
| output | OUTP, OUTN | 19.4 | 26.8 | +7.4 fJ (+38 %) | 20.9 | 25.3 | +4.4 fJ (+21 %) |
| drain | DP, DN | 18.5 (OUTN) | 50.0 | +31.5 fJ (+170 %) | 34.4 | 45.6 | +11.3 fJ (+33 %) |
| tail | TAIL | 5.5 | 12.2 | +6.7 fJ (+123 %) | 11.6 | 12.2 | +0.6 fJ (+5 %) |
| input | INP, INN | 12.4 | 5.7 | -6.7 fJ (-54 %) | 6.3 | 5.7 | -0.6 fJ (-9 %) |
| drain_coupling | DP to DN only | -1.8 | 0.7 | +2.5 fJ (+137 %) | 0.0 | 0.7 | +0.7 fJ |

### Totals

| Run | Input | ngspice (fJ) | Output high | Model (fJ) |
|---|---|---|---|---|
| schematic | 1 mV | 329.8 | OUTP | 316.0 |
| schematic, with the path sources | 1 mV | 329.8 | OUTP | not modelled |
| as extracted | 1 mV | 441.1 | OUTP | 450.2 |
| as extracted, with the path sources | 1 mV | 441.1 | OUTP | not modelled |
| every wiring capacitor at zero | 1 mV | 337.8 | OUTP | not modelled |
| every wiring capacitor halved | 1 mV | 394.4 | OUTP | not modelled |
| as extracted | 20 mV | 400.8 | OUTP | 405.4 |
