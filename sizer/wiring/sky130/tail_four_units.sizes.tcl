# Wiring fit variant: a tail of four units, 12 input units per side, a narrow latch and wide inverters
kit sky130
cell strongarm_boosted
device tail        nfet_01v8     units 4 fingers 6 w 1.5  l 0.15
device input       nfet_01v8     units 12 fingers 2 w 0.5 l 0.3
device boost       nfet_01v8     units 4 fingers 2 w 0.5 l 0.3
device latch_n     nfet_01v8_lvt units 1 fingers 2 w 0.5 l 0.15
device latch_p     pfet_01v8_lvt units 1 fingers 2 w 0.6 l 0.35
device reset_latch pfet_01v8     units 1 fingers 1 w 0.42 l 0.15
device reset_drain pfet_01v8     units 1 fingers 1 w 0.42 l 0.15
device inverter_n  nfet_01v8     units 1 fingers 1 w 1.2 l 0.15
device inverter_p  pfet_01v8     units 1 fingers 1 w 2.0 l 0.25
