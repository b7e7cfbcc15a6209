<!-- Written by make energy-split (tclsh sizer/energy_split.tcl measure, then tclsh sizer/energy_note.tcl) from doc/energy_split.template.md on commit @COMMIT@. Edit the template. -->
# Energy split

The comparator takes its energy from VDD through eight PMOS devices, the four reset devices, the latch PMOS pair and the output inverter PMOS pair. This note splits the energy per comparison of the cell `@SIZES@` at @CORNER@ by the path that the charge takes from VDD, on the schematic and on the extracted cell, and splits the wiring energy of the extracted cell by the group of nets that the wiring touches. The energy model's split (`energy::split` in `sizer/energy.tcl`) stands beside each figure. It is compared and never gated.

## Runs

Every run is the energy bench through the plain ngspice path at @CORNER@, one thread per run, with the charge taken over the bench's own window, @WINDOW@. The schematic is the netlist of `emit/netlist.tcl`. The extracted cell is drawn by `layout/generate.tcl` and extracted by `signoff extract` with rc parasitics, as `make wiring` does, and held against the schematic's devices. The run folder is `build/energy_split/`, with every netlist and log.

**Paths.** A copy of the cell netlist puts a 0 V source in series with the VDD terminals of each device, and the bench measures the charge through each source. Devices are named by their schematic instance, found in the extracted netlist by model and by drain, gate and source nets, and the pieces of one instance add up. The bulk terminals on VDD form the path `bulk` and the VDD ends of the wiring capacitors the path `wiring`. The extraction's resistors join the pieces of VDD, so these two paths have one source for each piece of VDD that they sit on, where the elements meet the piece. A single source would short those resistors. Elements with every terminal on VDD exchange no charge with the rest of the cell and keep no source. Each path is VDD times its charge, and the paths of a run must add up to that run's total from VDD within 0.1 %, or the tool fails.

Over a whole period a capacitor to VDD gives back the charge that it took, so `bulk` and `wiring` stay near zero, and the wiring's energy shows in the device paths that charge it. The schematic has no wiring capacitors, so its `wiring` path is zero.

**Groups.** A group's share is the energy as extracted less the energy with the group's wiring capacitors at zero. Each run starts from the netlist as extracted, so no group's run holds another's zeroing. A capacitor between two groups counts in both, and `drain_coupling` zeroes only the capacitors between DP and DN.

The gap is the model with wiring less the extracted figure, in fJ and, where the extracted figure is 1 fJ or more in size, in percent of it.

## Paths

@PATHS@

## Groups

@GROUPS@

## Totals

@TOTALS@
