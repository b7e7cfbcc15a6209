# Models of the sizing engine on SG13G2 against hand calculations at one point each

source sizer/noise.tcl
source sizer/energy.tcl

set sizes [sizes::read design/sg13g2/attempts/first.sizes.tcl]

# Within a share of the expected value
proc within {value expected share {what ""}} {
    if {![string is double -strict $value] || abs($value - $expected) > $share * abs($expected)} {
        error "$what$value, expected $expected within [expr {100 * $share}] %"
    }
}

# HAND CALCULATIONS
# Hand sizes of the plan at tt, VDD 1.2 V, VCM 0.6 V, wiring left out. Values are read from build/gmid/sg13g2 at
# grid points (VDS and VSB 0, 0.3, 0.6, 0.9 and 1.2 V, VGS in steps of 10 mV). The tail node sits at 0.133 V,
# well inside the first VSB step, where the input devices in moderate inversion change their current by a third,
# so a bias between grid points is read between the two in proportion; otherwise at the nearest grid point. Each
# check holds within 5 %, and within 0.1 % where every value lies on the grid.

# Share, tt, VCM 0.6 V. The latch NMOS VT is 0.457 V (sg13_lv_nmos, L 0.13, VGS 0.6, VDS 0.3, VSB 0), so the
# drains sit at 1.2 - 0.457 / 2 = 0.9715 V. With the tail at 0.133 V, VSB is 0.443 of the way from 0 to 0.3 V;
# VDS 0.84 V is read at 0.9 V (sg13_lv_nmos, L 0.2).
#   input VGS 0.467 V: id_w 9.566 uA/um at VSB 0 and 6.025 at VSB 0.3, so 7.996 uA/um x 6 um = 47.98 uA
#     gm/ID 12.29 and 14.11 S/A, so 13.09 S/A and gm 0.628 mS
#   boost VGS 1.067 V: id_w 268.6 and 241.1 uA/um, so 256.4 uA/um x 2 um = 512.7 uA; side current 560.7 uA
#   share 512.7 / 560.7 = 0.914
#   tail (L 0.13, VGS 1.2 V, 8 um) between VDS 0.05 V at 68.23 uA/um and 0.3 V at 277.0 uA/um: 2 x 560.7 uA
#   is 140.2 uA/um, at 0.05 + 0.25 x (140.2 - 68.23) / (277.0 - 68.23) = 0.136 V, so the 0.133 V taken above holds
test models_sg13g2.hand_share_tt {
    set share [boost::share $sizes tt 0.6]
    within [dict get $share drain_v] 0.9715 0.01 "drain_v "
    within [dict get $share input_current] 47.98e-6 0.05 "input_current "
    within [dict get $share boost_current] 512.7e-6 0.05 "boost_current "
    within [dict get $share share] 0.914 0.05 "share "
    within [dict get $share gm_input] 0.628e-3 0.05 "gm_input "
    within [dict get $share tail_v] 0.136 0.05 "tail_v "
}

# Integration, tt, VCM 0.6 V, with CLK as a step and the tail already at its integration voltage of 0.133 V.
#   input drain Cdd 0.6670 fF/um at VSB 0 and 0.6567 at VSB 0.3, so 0.6624 x 6 um = 3.974 fF
#   boost drain Cdd 0.7494 and 0.7368, so 0.7438 x 2 um = 1.488 fF
#   latch_n source, off (VGS 0.23 V, VSB 0.97 V, VT 0.54 V): Cgd 0.5031 (VDS 0.3, VSB 0.9) + 2 x junction 0.1871
#     (Cdd 0.6337 - Cgd 0.4466 at VGS 0, VDS 0.9) = 0.8773 x 2 um = 1.755 fF
#   reset_drain drain, off (sg13_lv_pmos, L 0.13, one finger): Cdd 0.5902 + junction 0.5902 - 0.4015 at VDS 0.3
#     = 0.779 x 1 um = 0.779 fF
#   Cp = 7.996 fF
#   t1 = Cp VT / I = 7.996 fF x 0.457 V / 560.7 uA = 6.52 ps; gain = gm VT / I = 0.628 mS x 0.457 V / 560.7 uA = 0.512
test models_sg13g2.hand_integration_tt {
    set saved $integration::edge
    set integration::edge 0
    try {
        set tail [dict get [boost::share $sizes tt 0.6] tail_v]
        set result [integration::solve $sizes tt 0.6 0 $tail]
    } finally {
        set integration::edge $saved
    }
    within [dict get $result drain_capacitance] 7.996e-15 0.05 "drain_capacitance "
    within [dict get $result vt] 0.457 0.01 "vt "
    within [dict get $result time] 6.52e-12 0.05 "time "
    within [dict get $result gain] 0.512 0.05 "gain "
}

# Regeneration, tt, VCM 0.6 V. Balanced point about LP 0.59 V, DP 13 mV and the tail 5 mV; read at VDS 0.6 V, VSB 0.
#   latch_p (sg13_lv_pmos, L 0.13) VSG 0.61 V: id_w 13.96 uA/um x 2 um = 27.93 uA, gm/ID 8.891, gds/ID 0.5349
#     gm_p 0.2483 mS, gds_p 14.94 uS
#   latch_n (sg13_lv_nmos, L 0.13) at that current VGS 0.575 V, read at 0.58 V: gm/ID 11.09, gds/ID 0.6360,
#     gm_n 0.3097 mS, gds_n 17.76 uS
#   input pair in triode at VDS 8 mV, in proportion to VDS 0.05 V: input 11.38 uA/um x 6 um and boost
#   56.30 uA/um x 2 um (L 0.2, VGS 0.6 and 1.2 V) carry 180.9 uA over 50 mV = 3.617 mS, which keeps
#   3.617 / (3.617 + 0.3097 + 0.0178) = 0.917 of gm_n - gds_n
#   gm_latch = 0.917 x (0.3097 - 0.0178) + 0.2483 - 0.0149 = 0.501 mS
#   C_L: latch_n drain Cdd 0.7082 x 2 = 1.416, latch_n gate Cgg 1.3869 x 2 = 2.774,
#        latch_p drain Cdd 0.5973 x 2 = 1.195, latch_p gate Cgg 1.2875 x 2 = 2.575,
#        reset_latch drain (0.5479 + 0.5479 - 0.3753) x 1 = 0.720, inverter_n gate Cgg 1.5611 x 1 (VDS 0.05) = 1.561,
#        inverter_p gate Cgg 1.2355 x 2 (VSD 1.2) = 2.471, gate-drain once more: 2 x 0.5098 x 2 + 2 x 0.4204 x 2 = 3.721
#        C_L = 16.43 fF
#   tau = 16.43 fF / 0.501 mS = 32.8 ps
test models_sg13g2.hand_regeneration_tt {
    set result [regeneration::solve $sizes tt 0.6 0]
    within [dict get $result latch_v] 0.59 0.05 "latch_v "
    within [dict get $result balanced_current] 27.93e-6 0.05 "balanced_current "
    within [dict get $result latch_capacitance] 16.43e-15 0.05 "latch_capacitance "
    within [dict get $result gm_latch] 0.501e-3 0.05 "gm_latch "
    within [dict get $result tau] 32.8e-12 0.05 "tau "
    set gain [dict get $result integration gain]
    within [dict get $result time] [expr {[dict get $result tau] * log(0.6 / ($gain * 1e-3))}] 1e-9 "time "
}

# Output, tt: the output node at VDD/4 = 0.3 V with LP at 0, 20 fF load, every value on the grid (L 0.13)
#   inverter_n drain, off, one finger: Cdd 0.7035 + junction 0.7035 - 0.4882 at VDS 0.3 = 0.919 fF x 1 um
#   inverter_p drain, VSG 1.2, VSD 0.9, one finger: Cdd 0.6256 + junction 0.5116 - 0.3510 at VDS 0.9 = 0.7862 x 2 um = 1.572 fF
#   C = 22.491 fF; inverter_p id_w 196.93 uA/um x 2 um = 393.87 uA
#   t4 = 22.491 fF x 0.6 V / 393.87 uA = 34.26 ps
# The NMOS of the same inverter would carry 381.6 uA, 3 % less.
test models_sg13g2.hand_output_tt {
    set output [regeneration::output $sizes tt 0.6 0]
    within [dict get $output capacitance] 22.491e-15 0.001 "capacitance "
    within [dict get $output current] 393.87e-6 0.001 "current "
    within [dict get $output time] 34.26e-12 0.001 "time "
}

# Decision time, tt, VCM 0.6 V, 1 mV. The bench's 50 ps clock edge and the tail's fall from idle have no hand form,
# so the integration phase and gain are those of integration::solve, 25.2 ps and 0.556; the latch start is held by
# its formula. With tau and t4 from above, regeneration takes 32.8 ps x ln(0.6 V / (0.556 x 1 mV)) = 32.8 x 6.984
# = 229.0 ps, and the decision time 25.2 + 15.6 + 229.0 + 34.3 = 304.1 ps.
test models_sg13g2.hand_decision_tt {
    set phases [regeneration::phases $sizes tt 0.6 1e-3 0]
    set integration [integration::solve $sizes tt 0.6 0]
    within [dict get $integration time] 25.2e-12 0.05 "integration time "
    within [dict get $integration gain] 0.556 0.05 "gain "
    set solved [regeneration::solve $sizes tt 0.6 0]
    set start [regeneration::voltages $sizes tt 0.6 [dict get $integration tail_v] \
        [expr {1.2 - [dict get $integration vt] - 0.4293 / 2}] [expr {1.2 - 0.4293 / 2}] 0.0]
    set capacitance [expr {[dict get [nodes::capacitance $sizes tt LP $start 0] total] \
        + [dict get [nodes::capacitance $sizes tt DP $start 0] total]}]
    within [dict get $solved start_time] [expr {$capacitance * 0.4293 / [dict get $integration current]}] 0.01 "start_time "
    within [dict get $phases start] 15.6e-12 0.05 "start "
    within [dict get $phases regeneration] 229.0e-12 0.05 "regeneration "
    within [dict get $phases output] 34.26e-12 0.001 "output "
    within [dict get $phases total] 304.1e-12 0.05 "total "
    within [dict get $phases total] [tcl::mathop::+ {*}[dict values [dict remove $phases total]]] 1e-9 "sum of phases "
}

# Load of each output, 20 fF, VDD 1.2 V. OUTP rises from 0 to VDD through INVPP and falls through its NMOS, so its
# load takes 20 fF x 1.2 V x 1.2 V = 28.8 fJ, all on INVPP. OUTN stays low, so its load takes nothing.
test models_sg13g2.hand_load_on_rising_output {
    set saved $nodes::load
    try {
        set with [energy::predict $sizes tt 0]
        set nodes::load 0.0
        set without [energy::predict $sizes tt 0]
    } finally {
        set nodes::load $saved
    }
    within [expr {[dict get $with energy_fj] - [dict get $without energy_fj]}] 28.8 0.001 "load energy "
    within [expr {[dict get $with paths INVPP] - [dict get $without paths INVPP]}] 28.8 0.001 "load on INVPP "
    expect {abs([dict get $with paths INVPN] - [dict get $without paths INVPN]) < 0.01} "load on INVPN"
}

# Input pair: AVT 5.88328 mV um (build/gmid/sg13g2/sg13_lv_nmos.avt), one side 6 units of 2 fingers of 0.5 um
# = 6 um at L 0.2 um, so 5.88328 / sqrt(6 x 0.2) = 5.88328 / 1.09545 = 5.371 mV
test models_sg13g2.pelgrom_input_pair_by_hand {
    set side [dict get [offset::pairs $sizes] input]
    expect {[dict get $side device] eq "sg13_lv_nmos"} "input device [dict get $side device]"
    within [offset::pelgrom sg13g2 [dict get $side device] [dict get $side w] [dict get $side l]] 5.371 0.001 "input sigma "
}

# Noise at tt, 27 C, VCM 0.6 V, schematic (wiring 0), no calibration, gamma 1:
#   kT = 1.380649e-23 x 300.15 = 4.1440e-21 J
#   boost::share: gm_input 0.6138 mS, gm_boost 1.2598 mS, ratio 2.0525
#   integration::solve: drain C 8.082 fF, gain G 0.5558, so G C = 4.4919e-15 F
#   regeneration: gm_n 0.3162 mS, gm_p 0.2488 mS, gm of the latch 0.5056 mS, latch C 16.43 fF
#   latch sensitivity s = 1 / G = 1.7991; reset capacitances: drain 7.804 fF, latch node 11.13 fF
#   input        4 kT / (G C)               = 1.6576e-20 / 4.4919e-15 = 3.690e-6 V^2, 1.921 mV
#   boost        4 kT ratio / (G C)         = 3.690e-6 x 2.0525 = 7.574e-6 V^2, 2.752 mV
#   latch_n      2 kT gm_n s^2 / (gm C)     = 8.288e-21 x 0.3162e-3 x 3.2369 / (0.5056e-3 x 16.43e-15) = 1.021e-6 V^2, 1.011 mV
#   latch_p      2 kT gm_p s^2 / (gm C)     = 8.035e-7 V^2, 0.896 mV
#   reset_drain  2 kT / C / G^2             = 8.288e-21 / 7.804e-15 / 0.30894 = 3.438e-6 V^2, 1.854 mV
#   reset_latch  2 kT s^2 / C               = 8.288e-21 x 3.2369 / 11.13e-15 = 2.410e-6 V^2, 1.552 mV
#   total 1.8937e-5 V^2, so 4.352 mV rms
# The figures that other procs give are checked first, so that a change there reads as such.
test models_sg13g2.noise_by_hand {
    offset::use {}
    set estimate [noise::estimate $sizes tt 0]
    set inputs [dict get $estimate inputs]
    foreach {name value} {gm_input 0.6138e-3 gm_boost 1.2598e-3 drain 8.082e-15 gain 0.5558 gm_n 0.3162e-3
            gm_p 0.2488e-3 gm_latch 0.5056e-3 latch 16.43e-15 latch_sensitivity 1.7991 drain_reset 7.804e-15
            latch_reset 11.13e-15} {
        within [dict get $inputs $name] $value 0.002 "$name, which the hand calculation takes from the other procs, "
    }
    foreach {term value} {input 1.921 boost 2.752 latch_n 1.011 latch_p 0.896 reset_drain 1.854 reset_latch 1.552} {
        within [dict get $estimate terms $term] $value 0.002 "noise term $term (mV) "
    }
    within [dict get $estimate noise_mv] 4.352 0.002 "noise_mv "
}
