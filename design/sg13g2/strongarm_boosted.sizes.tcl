# Written by make size (tclsh sizer/engine.tcl size sg13g2), the sizing engine's choice; edit kits/sg13g2.tcl, not this file
# The layout of this kit is not drawn yet. Its wiring is kit sky130's table on design/sky130/strongarm_boosted.sizes.tcl, scaled by 0.9163, the ratio of the kits' metal capacitance per length.
kit sg13g2
cell strongarm_boosted
device tail        sg13_lv_nmos  units 2 fingers 4 w 1.0 l 0.13
device input       sg13_lv_nmos  units 6 fingers 2 w 0.3 l 0.3
device boost       sg13_lv_nmos  units 2 fingers 2 w 0.3 l 0.3
device latch_n     sg13_lv_nmos  units 1 fingers 2 w 1.0 l 0.2
device latch_p     sg13_lv_pmos  units 1 fingers 2 w 1.0 l 0.13
device reset_latch sg13_lv_pmos  units 1 fingers 1 w 1.0 l 0.13
device reset_drain sg13_lv_pmos  units 1 fingers 1 w 1.0 l 0.13
device inverter_n  sg13_lv_nmos  units 1 fingers 1 w 0.5 l 0.13
device inverter_p  sg13_lv_pmos  units 1 fingers 1 w 1.0 l 0.13
