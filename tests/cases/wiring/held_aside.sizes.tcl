# Variant held aside from the wiring fit, drawn and extracted once for tests/test_wiring.tcl
kit sky130
cell strongarm_boosted
device tail        nfet_01v8     units 2 fingers 6 w 1.8  l 0.15
device input       nfet_01v8     units 6 fingers 2 w 1.2  l 0.6
device boost       nfet_01v8     units 2 fingers 2 w 1.2  l 0.6
device latch_n     nfet_01v8     units 1 fingers 2 w 1.2  l 0.2
device latch_p     pfet_01v8_lvt units 1 fingers 2 w 0.8  l 0.45
device reset_latch pfet_01v8     units 1 fingers 1 w 0.5  l 0.15
device reset_drain pfet_01v8     units 1 fingers 1 w 0.7  l 0.15
device inverter_n  nfet_01v8     units 1 fingers 1 w 1.4  l 0.15
device inverter_p  pfet_01v8     units 1 fingers 1 w 1.8  l 0.22
