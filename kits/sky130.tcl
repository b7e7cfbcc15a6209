# SKY130 at 1.8 V: device names, model headers and layout rules

# DEVICES
# Lengths and widths in um. The LVT minimum lengths and widths are those below which the kit has no model.
set kit(name) sky130
set kit(pdk) sky130A
set kit(magic_tech) sky130A
set kit(models) {
    nfet_01v8     {spice sky130_fd_pr__nfet_01v8     type n min_l 0.15 min_w 0.42}
    pfet_01v8     {spice sky130_fd_pr__pfet_01v8     type p min_l 0.15 min_w 0.42}
    nfet_01v8_lvt {spice sky130_fd_pr__nfet_01v8_lvt type n min_l 0.15 min_w 0.42}
    pfet_01v8_lvt {spice sky130_fd_pr__pfet_01v8_lvt type p min_l 0.35 min_w 0.42}
}
# Every PMOS that is off with CLK low needs this length, because pfet_01v8 at 0.15 um leaks 57 nA/um at ff_hot.
set kit(idle_off_pmos_min_l) 0.18

# MODEL HEADERS
set kit(model_library) "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"
set kit(spiceinit) {set ngbehavior=hsa}
# The library sets scale=1e-6, so sizes are written as bare numbers in um
set kit(length_unit) ""
set kit(area_unit) ""

# Diffusion length beside a gate, for the junction areas of the schematic
set kit(diffusion_um) 0.29
set kit(finger_key) nf

# SIMULATION
# Library sections by process, without and with mismatch
set kit(model_sections) {tt tt ss ss ff ff sf sf fs fs}
set kit(mismatch_sections) {tt tt_mm ss ss_mm ff ff_mm sf sf_mm fs fs_mm}
# Device letter inside the kit's subcircuits, as in @m.xa.msky130_fd_pr__nfet_01v8[gm]
set kit(device_letter) m
# Operating-point values that the model gives, and the table columns made of them, in SI units.
# BSIM4 gives cgd as dQg/dVd, which is negative, and no overlap in cgg, cgd or cdd; the gm/ID sweep adds
# the overlap that an AC run finds at one bias point.
set kit(operating_point) {id gm gds vth cgg cgd cdd capbd}
set kit(table_terms) {
    id  {abs($id)}
    gm  {$gm}
    gds {$gds}
    vt  {abs($vth)}
    cgg {$cgg}
    cgd {-$cgd}
    cdd {$cdd + $capbd}
}

# ENERGY MODEL
# Share of the balanced current that the latch PMOS of the rising node carries to VSS during regeneration,
# fitted by least squares to its path in the energy split of the schematic of the first and the wide-latch
# attempts at ff_hot, whose figures stand in tests/cases/energy_model/. The written cell is held against it.
set kit(energy_crowbar) {latch_rising 0.78}

# WIRING BUDGETS
# From the plan's node budgets, section Layout. Each entry is a node, then total or a partner net, then the
# most wiring in fF that the extracted cell may put there. The outputs' load lies outside the cell.
set kit(wiring_budgets) {
    LP   total 3.0
    LN   total 3.0
    OUTP total 1.5
    OUTN total 1.5
    DP   total 6.0
    DN   total 6.0
    CLK  LP    0.2
    CLK  LN    0.2
    CLK  DP    0.2
    CLK  DN    0.2
}

# WIRING LAYERS
# The two lowest layers that carry the cell's wiring, with their least width in um and Magic's nominal area
# (aF/um2) and perimeter (aF/um) capacitance to substrate. A kit that borrows this kit's wiring scales it by them.
set kit(wiring_layers) {
    li     {width 0.17 area 36.99 perimeter 40.70}
    metal1 {width 0.14 area 25.78 perimeter 40.57}
}

# gm/ID TABLES
# Lengths in um, from each device's minimum up; finger width in um
set kit(table_lengths) {0.15 0.18 0.25 0.3 0.35 0.4 0.5 0.6 0.7 1.0 1.5 2.0}
set kit(table_finger_width) 1.0
set kit(table_fingers) 2

# SEARCH GRID
# The sizing engine starts from kit(search_start) and goes through the stages in order. Each stage tries
# every combination of its axes on the best designs of the stage before; an alternative of an axis sets one
# or more devices. Lengths and widths in um. Input and boost units share fingers, width and length, three
# input units to each boost unit. Every tail width stays at 1.68 um or more, so that the quartered tail of
# the fault tail_quarter is still a width the kit can model. The latch, reset and inverter devices keep one
# unit, because the layout generator draws one.
set kit(search_start) {
    tail        {model nfet_01v8     units 2 fingers 8 w 2.0  l 0.15}
    input       {model nfet_01v8     units 6 fingers 2 w 0.5  l 0.3}
    boost       {model nfet_01v8     units 2 fingers 2 w 0.5  l 0.3}
    latch_n     {model nfet_01v8_lvt units 1 fingers 2 w 1.0  l 0.15}
    latch_p     {model pfet_01v8_lvt units 1 fingers 2 w 1.0  l 0.35}
    reset_latch {model pfet_01v8     units 1 fingers 1 w 0.42 l 0.15}
    reset_drain {model pfet_01v8     units 1 fingers 1 w 0.42 l 0.15}
    inverter_n  {model nfet_01v8     units 1 fingers 1 w 0.84 l 0.15}
    inverter_p  {model pfet_01v8     units 1 fingers 1 w 1.26 l 0.18}
}
# The latch NMOS keeps the low-VT model. On the compact latch block the engine wrote a standard-VT latch NMOS of
# two fingers of 0.6 um at 0.15 um, predicted at 28.6 mV of offset, and on the extracted cell 1 of 40 mismatch
# samples at tt and 4 of 40 at ss_cold decided wrongly at 150 mV, beyond the offset bench's range.
set latch_n {}
foreach model {nfet_01v8_lvt} {
    foreach l {0.15 0.25 0.35} {
        foreach {fingers w} {2 0.6 2 1.0 4 0.75 4 1.0} {
            lappend latch_n [list latch_n [list model $model fingers $fingers w $w l $l]]
        }
    }
}
set input {}
foreach units {6 12} {
    foreach w {0.42 0.6 0.84} {
        foreach l {0.3 0.4 0.5} {
            lappend input [list input [list units $units w $w l $l] boost [list units [expr {$units / 3}] w $w l $l]]
        }
    }
}
# Two units of six fingers are back in the grid on the mirror-symmetric floorplan. On the compact latch block they
# put enough resistance in the tail node that the extracted cell took 760 ps at ss_cold and raised the wrong output
# at 0.45 VDD and -100 mV at tt. On the symmetric floorplan the written sizes with such a tail took 598 ps at ss_cold
# and 295 fJ at ff_hot on the extracted cell, against 598 ps and 305 fJ with two units of eight; the symmetric cell
# has no systematic offset to speed its regeneration at the energy bench's 1 mV.
set tail {}
foreach {units fingers} {2 6 2 8 4 6} {
    lappend tail [list tail [list units $units fingers $fingers w 2.0]]
}
set latch_p {}
foreach {fingers w l} {2 0.6 0.35 2 1.0 0.35 2 1.0 0.5 4 0.75 0.35} {
    lappend latch_p [list latch_p [list fingers $fingers w $w l $l]]
}
set reset {}
foreach w {0.42 0.6} {
    lappend reset [list reset_latch [list w $w] reset_drain [list w $w]]
}
set inverter {}
foreach {n p} {0.6 0.9 0.84 1.26 1.2 1.8} {
    lappend inverter [list inverter_n [list w $n] inverter_p [list w $p]]
}
# Stage name, designs kept from it, and its axes
set kit(search_stages) [list \
    latch     2 [list $latch_n] \
    input     2 [list $input] \
    tail      2 [list $tail $latch_p] \
    periphery 1 [list $reset $inverter]]
unset latch_n input tail latch_p reset inverter

# LAYOUT RULES
# Values in um, from the kit's Magic technology (full DRC style) and its Magic device generators.
# The layout generator checks the generator values against the kit's own ruleset before it draws.
set kit(grid) 0.005
set kit(guard_ring_width) 0.34
# Device generators, as NAMESPACE::NAME_defaults and NAME_draw
set kit(layout_generators) {
    namespace sky130
    nfet_01v8     sky130_fd_pr__nfet_01v8
    nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt
    pfet_01v8     sky130_fd_pr__pfet_01v8
    pfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt
}
# Magic layers by role
set kit(layout_layers) {
    poly poly  poly_contact pc  li li  mcon mcon  m1 metal1  via1 via1  m2 metal2  via2 via2  m3 metal3
    ptap psd  ptap_contact psc  ntap nsd  ntap_contact nsc  nwell nwell  diff_contact {ndc pdc}
    diffusion {ndiff pdiff ndc pdc nfet nfetlvt pfet pfetlvt}  gate {nfet nfetlvt pfet pfetlvt}
}
set kit(layout_rules) {
    gate_to_diffcont    0.145
    gate_to_polycont_n  0.275
    gate_extension      0.13
    gate_overlap        0.03
    contact             0.17
    contact_poly        0.08
    contact_li          0.08
    diff_surround       0.06
    tap_contact_end     0.12
    mcon                0.17
    mcon_m1             0.03
    mcon_m1_end         0.06
    via1                0.26
    via1_end            0.03
    via1_space          0.06
    via2                0.28
    via2_m2_end         0.045
    via2_m3             0.025
    via2_m3_end         0.025
    poly_space          0.21
    poly_diff_space     0.075
    li_space            0.17
    m1_width            0.14
    m1_space            0.14
    m2_width            0.14
    m2_space            0.14
    m3_width            0.30
    m3_space            0.30
    diff_space          0.27
    vt_space            0.42
    nwell_pdiff         0.18
    nwell_ntap          0.18
    nwell_ptap          0.13
    nwell_ndiff         0.34
    tap_width           0.34
}
# Via sizes are Magic's, which include the basic metal enclosure; an _end value is the extra enclosure in one
# direction only. gate_overlap is how far the poly that joins gate fingers overlaps their ends.
# Floorplan margins, and the least input and boost length that the generator draws
# Under input_min_l the inner INP gate stubs of the input rows have no place clear of the INP twist at the axis.
set kit(layout_margins) {
    device_gap   0.40
    centre_gap   0.60
    ring_gap     0.30
    column_gap   0.10
    twist_gap    0.90
    input_min_l  0.26
}
