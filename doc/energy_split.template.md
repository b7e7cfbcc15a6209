<!-- Written by make energy-split (tclsh sizer/energy_split.tcl measure for each cell, then tclsh sizer/energy_note.tcl) from doc/energy_split.template.md on commit @COMMIT@. Edit the template. -->
# Energy split

The comparator takes its energy from VDD through eight PMOS devices, the four reset devices, the latch PMOS pair and the output inverter PMOS pair. This note splits the energy per comparison at @CORNER@ by the path that the charge takes from VDD, on the schematic and on the extracted cell, and splits the wiring energy of the extracted cell by the group of nets that the wiring touches. It does so for the committed cell and for each reference cell, in this order: @CELLS@. The energy model's split (`energy::split` in `sizer/energy.tcl`) stands beside each figure. It is compared and never gated.

## Runs

Every run is the energy bench through the plain ngspice path at @CORNER@, one thread per run, with the charge taken over the bench's own window, @WINDOW@. The schematic is the netlist of `emit/netlist.tcl`. The extracted cell is drawn by `layout/generate.tcl` and extracted by `signoff extract` with rc parasitics, as `make wiring` does, and held against the schematic's devices. Each cell has its own run folder under `build/energy_split/`, with every netlist and log.

**Decisions.** Each run reads OUTP and OUTN at the middle of the window, @MIDDLE@, which is the end of the compare phase. The output above VDD/2 is the run's decision. A run where both or neither are above VDD/2 fails the tool.

**Paths.** A copy of the cell netlist puts a 0 V source in series with the VDD terminals of each device, and the bench measures the charge through each source. Devices are named by their schematic instance, found in the extracted netlist by model and by drain, gate and source nets, and the pieces of one instance add up. The bulk terminals on VDD form the path `bulk` and the VDD ends of the wiring capacitors the path `wiring`. The extraction's resistors join the pieces of VDD, so these two paths have one source for each piece of VDD that they sit on, where the elements meet the piece. A single source would short those resistors. Elements with every terminal on VDD exchange no charge with the rest of the cell and keep no source. Each path is VDD times its charge, and the paths of a run must add up to that run's total from VDD within 0.1 %, or the tool fails. The paths are taken at the bench's own input, @INPUT@.

Over a whole period a capacitor to VDD gives back the charge that it took, so `bulk` and `wiring` stay near zero, and the wiring's energy shows in the device paths that charge it. The schematic has no wiring capacitors, so its `wiring` path is zero.

**Groups.** A group's share is the energy as extracted less the energy with the group's wiring capacitors at zero. Each run starts from the netlist as extracted, so no group's run holds another's zeroing. A capacitor between two groups counts in both, and `drain_coupling` zeroes only the capacitors between DP and DN.

**Two inputs.** At @INPUT@ the extracted cell's own layout offset can decide, so a run with a group's wiring at zero may raise the other output than the cell as extracted. Its share then holds a changed decision and a changed regeneration time besides the wiring's charge. We mark such a share with the output that its run raised. The extracted cell and every wiring run go again at @SECOND_INPUT@, where the input outweighs that offset, and the model is held against these shares as well, with `energy::split` at the same input.

**Model.** The engine's energy model (`sizer/energy.tcl`) counts every device capacitor and every wiring capacitor of the wiring table with the change of voltage across it over five phases: the rising clock edge, the fall to the latch's balanced point, the regeneration, the falling clock edge and the reset. Each end of a capacitor takes its charge from the path that feeds its net in that phase, so a coupling between nets that move together costs nothing and one between nets that move apart counts twice. The model adds the crowbar current of the latch and of the output inverters over the regeneration. The share of that current that the latch PMOS of the rising node carries is the one fitted figure, fitted on the schematic paths of the first and wide-latch cells. `tests/test_energy_model.tcl` holds the model against the measured split of the committed cell and of those two cells, measured on the compact latch block. Each path and group holds within 25 %, or within 2 % of the cell's energy where the measured figure is under 2 % of it, and each total holds within 10 %. The cases that miss stand in `tests/misses` with their figures.

Each gap is the model less the ngspice figure, in fJ and, where the ngspice figure is 1 fJ or more in size, in percent of it. The paths table has a gap for the schematic and one for the extracted cell.

<!-- CELL -->
## @CELL@

### Paths

@PATHS@

### Groups

@GROUPS@

### Totals

@TOTALS@
<!-- END CELL -->
