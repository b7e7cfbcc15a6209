# The written SG13G2 design with the latch NMOS at four fingers of 1 um and the input and boost devices at L 0.3 um, on the engine's predicted front
kit sg13g2
cell strongarm_boosted
device tail        sg13_lv_nmos  units 2 fingers 4 w 1.0 l 0.13
device input       sg13_lv_nmos  units 6 fingers 2 w 0.3 l 0.3
device boost       sg13_lv_nmos  units 2 fingers 2 w 0.3 l 0.3
device latch_n     sg13_lv_nmos  units 1 fingers 4 w 1.0 l 0.2
device latch_p     sg13_lv_pmos  units 1 fingers 2 w 1.0 l 0.13
device reset_latch sg13_lv_pmos  units 1 fingers 1 w 0.5 l 0.13
device reset_drain sg13_lv_pmos  units 1 fingers 1 w 0.5 l 0.13
device inverter_n  sg13_lv_nmos  units 1 fingers 1 w 0.5 l 0.13
device inverter_p  sg13_lv_pmos  units 1 fingers 1 w 1.0 l 0.13
