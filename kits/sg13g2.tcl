# SG13G2 at 1.2 V: device names and model headers

# DEVICES
# Lengths and widths in um
set kit(name) sg13g2
set kit(pdk) ihp-sg13g2
set kit(models) {
    sg13_lv_nmos {spice sg13_lv_nmos type n min_l 0.13 min_w 0.15}
    sg13_lv_pmos {spice sg13_lv_pmos type p min_l 0.13 min_w 0.15}
}
# sg13_lv_pmos at 0.13 um leaks 3.9 nA/um at ff_hot with VGS 0 and VDS 1.2 V, so a PMOS off in idle keeps the
# minimum length.
set kit(idle_off_pmos_min_l) 0.13

# MODEL HEADERS
set kit(model_library) "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
# The kit's .spiceinit loads the PSP model through OSDI from $PDK_ROOT/$PDK, so every run needs PDK set
set kit(spiceinit_file) "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
set kit(environment) {PDK ihp-sg13g2}
# Sizes need their unit: a bare number is read in metres
set kit(length_unit) u
set kit(area_unit) p
# The model works out the junctions from the finger count when none are given
set kit(diffusion_um) ""
set kit(finger_key) ng

# SIMULATION
set kit(model_sections) {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
set kit(mismatch_sections) {tt mos_tt_mismatch ss mos_ss_mismatch ff mos_ff_mismatch sf mos_sf_mismatch fs mos_fs_mismatch}
set kit(device_letter) n
# PSP gives cgd as a positive capacitance and keeps the overlap apart, in cgsol and cgdol
set kit(operating_point) {ids gm gds vth cgg cgd cdd cjd cgsol cgdol}
set kit(table_terms) {
    id  {abs($ids)}
    gm  {$gm}
    gds {$gds}
    vt  {abs($vth)}
    cgg {$cgg + $cgsol + $cgdol}
    cgd {$cgd + $cgdol}
    cdd {$cdd + $cjd + $cgdol}
}

# gm/ID TABLES
set kit(table_lengths) {0.13 0.15 0.18 0.2 0.25 0.3 0.4 0.5 0.7 1.0 1.5 2.0}
set kit(table_finger_width) 1.0
set kit(table_fingers) 2

# MODELS
# Least share of the side current that the input devices carry at 0.45 VDD for the engine to count them on. The
# hand-sized cell of the plan leaves them 0.47 % at ss_cold, and ngspice finds it deciding right there with a
# cm_ratio of 1.46 on the schematic. SKY130 keeps the engine's 1 %.
set kit(least_input_share) 0.001

# ENERGY MODEL
# Borrowed from SKY130 until an energy split of SG13G2 fits it. The engine's energy check on the schematic
# corrects the model by the difference it finds.
set kit(energy_crowbar) {latch_rising 0.78}

# WIRING
# The layout waits for step 6 of the flow, so the wiring is SKY130's: its table on its written cell, by partner net,
# scaled by the ratio of the kits' metal capacitance per length. Each kit names the two lowest layers that carry
# the cell's wiring, with their least width in um and Magic's nominal area (aF/um2) and perimeter (aF/um)
# capacitance to substrate. Metal1 and Metal2 take the places of SKY130's local interconnect and metal1.
set kit(wiring_borrowed) {kit sky130 sizes design/sky130/strongarm_boosted.sizes.tcl}
set kit(wiring_layers) {
    Metal1 {width 0.16 area 35.015 perimeter 39.585}
    Metal2 {width 0.20 area 18.180 perimeter 34.798}
}

# SEARCH GRID
# As on SKY130, from the hand sizes of the plan: tail 8 um, input 6 um and boost 2 um at 0.2 um, latch pairs 2 um
# at 0.13 um, resets 1 um and inverters 1 and 2 um. Every tail width stays at 0.6 um or more, so that the
# quartered tail of the fault tail_quarter is still a width the kit can model. The latch, reset and inverter
# devices keep one unit, as the SKY130 layout generator draws them.
set kit(search_start) {
    tail        {model sg13_lv_nmos units 2 fingers 4 w 1.0  l 0.13}
    input       {model sg13_lv_nmos units 6 fingers 2 w 0.5  l 0.2}
    boost       {model sg13_lv_nmos units 2 fingers 2 w 0.5  l 0.2}
    latch_n     {model sg13_lv_nmos units 1 fingers 2 w 1.0  l 0.13}
    latch_p     {model sg13_lv_pmos units 1 fingers 2 w 1.0  l 0.13}
    reset_latch {model sg13_lv_pmos units 1 fingers 1 w 1.0  l 0.13}
    reset_drain {model sg13_lv_pmos units 1 fingers 1 w 1.0  l 0.13}
    inverter_n  {model sg13_lv_nmos units 1 fingers 1 w 1.0  l 0.13}
    inverter_p  {model sg13_lv_pmos units 1 fingers 1 w 2.0  l 0.13}
}
set latch_n {}
foreach l {0.13 0.2 0.3} {
    foreach {fingers w} {2 0.5 2 1.0 4 0.75 4 1.0} {
        lappend latch_n [list latch_n [list fingers $fingers w $w l $l]]
    }
}
set input {}
foreach units {6 12} {
    foreach w {0.3 0.5 0.75} {
        foreach l {0.15 0.2 0.3} {
            lappend input [list input [list units $units w $w l $l] boost [list units [expr {$units / 3}] w $w l $l]]
        }
    }
}
set tail {}
foreach {units fingers w} {2 4 1.0 2 8 1.0 4 6 1.0} {
    lappend tail [list tail [list units $units fingers $fingers w $w]]
}
set latch_p {}
foreach {fingers w l} {2 0.5 0.13 2 1.0 0.13 2 1.0 0.2 4 0.75 0.13} {
    lappend latch_p [list latch_p [list fingers $fingers w $w l $l]]
}
set reset {}
foreach w {0.5 1.0} {
    lappend reset [list reset_latch [list w $w] reset_drain [list w $w]]
}
set inverter {}
foreach {n p} {0.5 1.0 1.0 2.0 1.5 3.0} {
    lappend inverter [list inverter_n [list w $n] inverter_p [list w $p]]
}
# Stage name, designs kept from it, and its axes
set kit(search_stages) [list \
    latch     2 [list $latch_n] \
    input     2 [list $input] \
    tail      2 [list $tail $latch_p] \
    periphery 1 [list $reset $inverter]]
unset latch_n input tail latch_p reset inverter
