# Written by make size (tclsh sizer/engine.tcl size sky130), the sizing engine's choice; edit kits/sky130.tcl, not this file
kit sky130
cell strongarm_boosted
device tail        nfet_01v8     units 2 fingers 6 w 2.0 l 0.15
device input       nfet_01v8     units 6 fingers 2 w 0.42 l 0.3
device boost       nfet_01v8     units 2 fingers 2 w 0.42 l 0.3
device latch_n     nfet_01v8_lvt units 1 fingers 2 w 0.6 l 0.15
device latch_p     pfet_01v8_lvt units 1 fingers 2 w 0.6 l 0.35
device reset_latch pfet_01v8     units 1 fingers 1 w 0.42 l 0.15
device reset_drain pfet_01v8     units 1 fingers 1 w 0.42 l 0.15
device inverter_n  nfet_01v8     units 1 fingers 1 w 0.6 l 0.15
device inverter_p  pfet_01v8     units 1 fingers 1 w 0.9 l 0.18
