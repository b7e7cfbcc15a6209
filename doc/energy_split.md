<!-- Written by make energy-split (tclsh sizer/energy_split.tcl measure for each cell, then tclsh sizer/energy_note.tcl) from doc/energy_split.template.md on commit cabde2b. Edit the template. -->
# Energy split

The comparator takes its energy from VDD through eight PMOS devices, the four reset devices, the latch PMOS pair and the output inverter PMOS pair. This note splits the energy per comparison at ff_hot by the path that the charge takes from VDD, on the schematic and on the extracted cell, and splits the wiring energy of the extracted cell by the group of nets that the wiring touches. It does so for the committed cell and for each reference cell, in this order: `design/sky130/strongarm_boosted.sizes.tcl`, `design/sky130/attempts/first.sizes.tcl`, `design/sky130/attempts/wide_latch.sizes.tcl`. The energy model's split (`energy::split` in `sizer/energy.tcl`) stands beside each figure. It is compared and never gated.

## Runs

Every run is the energy bench through the plain ngspice path at ff_hot, one thread per run, with the charge taken over the bench's own window, 15.9n to 19.9n. The schematic is the netlist of `emit/netlist.tcl`. The extracted cell is drawn by `layout/generate.tcl` and extracted by `signoff extract` with rc parasitics, as `make wiring` does, and held against the schematic's devices. Each cell has its own run folder under `build/energy_split/`, with every netlist and log.

**Decisions.** Each run reads OUTP and OUTN at the middle of the window, 17.9 ns, which is the end of the compare phase. The output above VDD/2 is the run's decision. A run where both or neither are above VDD/2 fails the tool.

**Paths.** A copy of the cell netlist puts a 0 V source in series with the VDD terminals of each device, and the bench measures the charge through each source. Devices are named by their schematic instance, found in the extracted netlist by model and by drain, gate and source nets, and the pieces of one instance add up. The bulk terminals on VDD form the path `bulk` and the VDD ends of the wiring capacitors the path `wiring`. The extraction's resistors join the pieces of VDD, so these two paths have one source for each piece of VDD that they sit on, where the elements meet the piece. A single source would short those resistors. Elements with every terminal on VDD exchange no charge with the rest of the cell and keep no source. Each path is VDD times its charge, and the paths of a run must add up to that run's total from VDD within 0.1 %, or the tool fails. The paths are taken at the bench's own input, 1 mV.

Over a whole period a capacitor to VDD gives back the charge that it took, so `bulk` and `wiring` stay near zero, and the wiring's energy shows in the device paths that charge it. The schematic has no wiring capacitors, so its `wiring` path is zero.

**Groups.** A group's share is the energy as extracted less the energy with the group's wiring capacitors at zero. Each run starts from the netlist as extracted, so no group's run holds another's zeroing. A capacitor between two groups counts in both, and `drain_coupling` zeroes only the capacitors between DP and DN.

**Two inputs.** At 1 mV the extracted cell's own layout offset can decide, so a run with a group's wiring at zero may raise the other output than the cell as extracted. Its share then holds a changed decision and a changed regeneration time besides the wiring's charge. We mark such a share with the output that its run raised. The extracted cell and every wiring run go again at 20 mV, where the input outweighs that offset, and the model is held against these shares as well, with `energy::split` at the same input.

**Model.** The engine's energy model (`sizer/energy.tcl`) counts every device capacitor and every wiring capacitor of the wiring table with the change of voltage across it over five phases: the rising clock edge, the fall to the latch's balanced point, the regeneration, the falling clock edge and the reset. Each end of a capacitor takes its charge from the path that feeds its net in that phase, so a coupling between nets that move together costs nothing and one between nets that move apart counts twice. The model adds the crowbar current of the latch and of the output inverters over the regeneration. The share of that current that the latch PMOS of the rising node carries is the one fitted figure, fitted on the schematic paths of the first and wide-latch cells. `tests/test_energy_model.tcl` holds the model against the measured split of the committed cell and of those two cells, measured on the compact latch block. Each path and group holds within 25 %, or within 2 % of the cell's energy where the measured figure is under 2 % of it, and each total holds within 10 %. The cases that miss stand in `tests/misses` with their figures.

Each gap is the model less the ngspice figure, in fJ and, where the ngspice figure is 1 fJ or more in size, in percent of it. The paths table has a gap for the schematic and one for the extracted cell.

## Committed cell `design/sky130/strongarm_boosted.sizes.tcl`

### Paths

| Path | Schematic (fJ) | Extracted (fJ) | Model, schematic (fJ) | Model, extracted (fJ) | Gap, schematic | Gap, extracted |
|---|---|---|---|---|---|---|
| LATCHPP | 14.0 | 12.6 | 12.7 | 18.3 | -1.3 fJ (-9 %) | +5.7 fJ (+45 %) |
| LATCHPN | 21.9 | 23.0 | 24.5 | 34.0 | +2.6 fJ (+12 %) | +11.0 fJ (+48 %) |
| RESETLP | 40.3 | 56.1 | 36.6 | 50.3 | -3.7 fJ (-9 %) | -5.8 fJ (-10 %) |
| RESETLN | -5.9 | -8.0 | -6.1 | -7.9 | -0.2 fJ (-3 %) | +0.1 fJ (+1 %) |
| RESETDP | 43.2 | 57.5 | 36.3 | 50.1 | -6.9 fJ (-16 %) | -7.4 fJ (-13 %) |
| RESETDN | 43.8 | 62.9 | 45.1 | 63.9 | +1.3 fJ (+3 %) | +1.0 fJ (+2 %) |
| INVPP | 70.2 | 72.6 | 71.7 | 75.8 | +1.5 fJ (+2 %) | +3.3 fJ (+5 %) |
| INVPN | 4.5 | 2.8 | 3.9 | 5.8 | -0.6 fJ (-12 %) | +3.0 fJ (+107 %) |
| bulk | -0.4 | 0.0 | -0.5 | -0.5 | -0.1 fJ | -0.5 fJ |
| wiring | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 fJ | 0.0 fJ |
| sum of paths | 231.6 | 279.5 | 224.3 | 289.8 | -7.3 fJ (-3 %) | +10.3 fJ (+4 %) |
| from VDD | 231.6 | 279.5 | 224.3 | 289.8 | -7.3 fJ (-3 %) | +10.3 fJ (+4 %) |

### Groups

| Group | Nets zeroed | Extracted share at 1 mV (fJ) | Model at 1 mV (fJ) | Gap at 1 mV | Extracted share at 20 mV (fJ) | Model at 20 mV (fJ) | Gap at 20 mV |
|---|---|---|---|---|---|---|---|
| latch | LP, LN | 17.5 | 26.1 | +8.5 fJ (+49 %) | 18.2 | 20.9 | +2.7 fJ (+15 %) |
| clock | CLK | 11.3 | 16.7 | +5.4 fJ (+48 %) | 11.1 | 16.5 | +5.4 fJ (+48 %) |
| output | OUTP, OUTN | 4.9 | 4.9 | -0.1 fJ (-1 %) | 4.8 | 4.6 | -0.2 fJ (-4 %) |
| drain | DP, DN | 16.5 | 29.9 | +13.3 fJ (+81 %) | 23.6 | 29.2 | +5.6 fJ (+24 %) |
| tail | TAIL | 9.3 | 11.0 | +1.8 fJ (+19 %) | 10.7 | 11.0 | +0.3 fJ (+3 %) |
| input | INP, INN | 8.5 | 8.3 | -0.2 fJ (-3 %) | 8.3 | 8.2 | -0.1 fJ (-1 %) |
| drain_coupling | DP to DN only | -0.2 | 0.6 | +0.7 fJ | 0.4 | 0.6 | +0.2 fJ |

### Totals

| Run | Input | ngspice (fJ) | Output high | Model (fJ) |
|---|---|---|---|---|
| schematic | 1 mV | 231.6 | OUTP | 224.3 |
| schematic, with the path sources | 1 mV | 231.6 | OUTP | not modelled |
| as extracted | 1 mV | 279.5 | OUTP | 289.8 |
| as extracted, with the path sources | 1 mV | 279.5 | OUTP | not modelled |
| every wiring capacitor at zero | 1 mV | 238.5 | OUTP | not modelled |
| every wiring capacitor halved | 1 mV | 252.3 | OUTP | not modelled |
| as extracted | 20 mV | 273.1 | OUTP | 271.2 |

## Reference cell `design/sky130/attempts/first.sizes.tcl`

### Paths

| Path | Schematic (fJ) | Extracted (fJ) | Model, schematic (fJ) | Model, extracted (fJ) | Gap, schematic | Gap, extracted |
|---|---|---|---|---|---|---|
| LATCHPP | 22.4 | 22.4 | 21.0 | 27.4 | -1.4 fJ (-6 %) | +4.9 fJ (+22 %) |
| LATCHPN | 34.1 | 36.8 | 36.6 | 46.5 | +2.5 fJ (+7 %) | +9.7 fJ (+26 %) |
| RESETLP | 53.3 | 69.3 | 47.3 | 61.3 | -6.0 fJ (-11 %) | -8.0 fJ (-12 %) |
| RESETLN | -8.2 | -9.9 | -7.8 | -9.4 | +0.4 fJ (+5 %) | +0.5 fJ (+5 %) |
| RESETDP | 52.6 | 67.7 | 47.0 | 61.2 | -5.5 fJ (-10 %) | -6.5 fJ (-10 %) |
| RESETDN | 50.0 | 69.2 | 50.6 | 69.6 | +0.6 fJ (+1 %) | +0.5 fJ (+1 %) |
| INVPP | 72.2 | 74.8 | 75.1 | 79.6 | +2.9 fJ (+4 %) | +4.8 fJ (+6 %) |
| INVPN | 6.3 | 5.3 | 6.1 | 8.0 | -0.3 fJ (-4 %) | +2.7 fJ (+52 %) |
| bulk | -0.6 | 0.0 | -0.7 | -0.7 | -0.2 fJ | -0.7 fJ |
| wiring | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 fJ | 0.0 fJ |
| sum of paths | 282.0 | 335.5 | 275.2 | 343.4 | -6.9 fJ (-2 %) | +7.9 fJ (+2 %) |
| from VDD | 282.0 | 335.5 | 275.2 | 343.4 | -6.9 fJ (-2 %) | +7.9 fJ (+2 %) |

### Groups

| Group | Nets zeroed | Extracted share at 1 mV (fJ) | Model at 1 mV (fJ) | Gap at 1 mV | Extracted share at 20 mV (fJ) | Model at 20 mV (fJ) | Gap at 20 mV |
|---|---|---|---|---|---|---|---|
| latch | LP, LN | 20.2 | 27.6 | +7.4 fJ (+37 %) | 20.7 | 22.1 | +1.3 fJ (+6 %) |
| clock | CLK | 8.8 | 16.9 | +8.2 fJ (+93 %) | 10.7 | 16.7 | +6.0 fJ (+57 %) |
| output | OUTP, OUTN | 6.1 | 5.2 | -0.9 fJ (-14 %) | 5.2 | 5.0 | -0.2 fJ (-3 %) |
| drain | DP, DN | 11.5 | 31.0 | +19.5 fJ (+169 %) | 24.1 | 30.3 | +6.2 fJ (+26 %) |
| tail | TAIL | 9.1 | 11.5 | +2.4 fJ (+26 %) | 11.4 | 11.5 | +0.1 fJ (+1 %) |
| input | INP, INN | 6.9 | 8.4 | +1.5 fJ (+22 %) | 7.8 | 8.4 | +0.7 fJ (+8 %) |
| drain_coupling | DP to DN only | -0.1 | 0.7 | +0.8 fJ | 0.4 | 0.7 | +0.3 fJ |

### Totals

| Run | Input | ngspice (fJ) | Output high | Model (fJ) |
|---|---|---|---|---|
| schematic | 1 mV | 282.0 | OUTP | 275.2 |
| schematic, with the path sources | 1 mV | 282.0 | OUTP | not modelled |
| as extracted | 1 mV | 335.5 | OUTP | 343.4 |
| as extracted, with the path sources | 1 mV | 335.5 | OUTP | not modelled |
| every wiring capacitor at zero | 1 mV | 293.6 | OUTP | not modelled |
| every wiring capacitor halved | 1 mV | 308.5 | OUTP | not modelled |
| as extracted | 20 mV | 316.9 | OUTP | 316.2 |

## Reference cell `design/sky130/attempts/wide_latch.sizes.tcl`

### Paths

| Path | Schematic (fJ) | Extracted (fJ) | Model, schematic (fJ) | Model, extracted (fJ) | Gap, schematic | Gap, extracted |
|---|---|---|---|---|---|---|
| LATCHPP | 33.0 | 27.4 | 29.8 | 37.4 | -3.3 fJ (-10 %) | +10.0 fJ (+36 %) |
| LATCHPN | 48.9 | 45.9 | 47.1 | 58.9 | -1.7 fJ (-4 %) | +13.0 fJ (+28 %) |
| RESETLP | 66.0 | 83.1 | 59.7 | 75.0 | -6.3 fJ (-10 %) | -8.1 fJ (-10 %) |
| RESETLN | -14.8 | -17.3 | -15.6 | -18.0 | -0.8 fJ (-5 %) | -0.7 fJ (-4 %) |
| RESETDP | 62.3 | 79.4 | 59.4 | 74.8 | -2.9 fJ (-5 %) | -4.5 fJ (-6 %) |
| RESETDN | 52.2 | 72.0 | 51.9 | 71.8 | -0.3 fJ (-1 %) | -0.2 fJ (0 %) |
| INVPP | 72.8 | 75.0 | 76.7 | 81.3 | +3.9 fJ (+5 %) | +6.3 fJ (+8 %) |
| INVPN | 10.0 | 6.5 | 7.7 | 9.8 | -2.3 fJ (-23 %) | +3.3 fJ (+52 %) |
| bulk | -0.5 | 0.0 | -0.7 | -0.7 | -0.2 fJ | -0.8 fJ |
| wiring | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 fJ | 0.0 fJ |
| sum of paths | 329.8 | 372.0 | 316.0 | 390.4 | -13.8 fJ (-4 %) | +18.4 fJ (+5 %) |
| from VDD | 329.8 | 372.0 | 316.0 | 390.4 | -13.8 fJ (-4 %) | +18.4 fJ (+5 %) |

### Groups

| Group | Nets zeroed | Extracted share at 1 mV (fJ) | Model at 1 mV (fJ) | Gap at 1 mV | Extracted share at 20 mV (fJ) | Model at 20 mV (fJ) | Gap at 20 mV |
|---|---|---|---|---|---|---|---|
| latch | LP, LN | 21.1 | 32.4 | +11.3 fJ (+54 %) | 23.4 | 26.2 | +2.8 fJ (+12 %) |
| clock | CLK | 11.2 | 17.4 | +6.3 fJ (+56 %) | 11.3 | 17.2 | +5.9 fJ (+52 %) |
| output | OUTP, OUTN | 5.1 | 5.2 | +0.1 fJ (+1 %) | 5.0 | 5.0 | 0.0 fJ (0 %) |
| drain | DP, DN | 12.2 | 33.4 | +21.2 fJ (+174 %) | 23.5 | 32.4 | +8.8 fJ (+38 %) |
| tail | TAIL | 5.8 | 11.7 | +5.9 fJ (+102 %) | 10.6 | 11.7 | +1.1 fJ (+10 %) |
| input | INP, INN | 8.1 | 8.5 | +0.4 fJ (+5 %) | 8.1 | 8.4 | +0.4 fJ (+5 %) |
| drain_coupling | DP to DN only | -0.6 | 0.7 | +1.3 fJ | 0.1 | 0.7 | +0.7 fJ |

### Totals

| Run | Input | ngspice (fJ) | Output high | Model (fJ) |
|---|---|---|---|---|
| schematic | 1 mV | 329.8 | OUTP | 316.0 |
| schematic, with the path sources | 1 mV | 329.8 | OUTP | not modelled |
| as extracted | 1 mV | 372.0 | OUTP | 390.4 |
| as extracted, with the path sources | 1 mV | 372.0 | OUTP | not modelled |
| every wiring capacitor at zero | 1 mV | 345.4 | OUTP | not modelled |
| every wiring capacitor halved | 1 mV | 344.8 | OUTP | not modelled |
| as extracted | 20 mV | 355.8 | OUTP | 354.3 |
