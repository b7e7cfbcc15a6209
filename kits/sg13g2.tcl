# SG13G2 at 1.2 V: device names and model headers

# DEVICES
# Lengths and widths in um
set kit(name) sg13g2
set kit(pdk) ihp-sg13g2
set kit(models) {
    sg13_lv_nmos {spice sg13_lv_nmos type n min_l 0.13 min_w 0.15}
    sg13_lv_pmos {spice sg13_lv_pmos type p min_l 0.13 min_w 0.15}
}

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
