# Offset model and noise estimate against gate-shift runs, the measured sigmas of six variants and hand calculations

source sizer/noise.tcl

set cases tests/cases/offset_model
set folder build/tests/offset_model
set committed [sizes::read design/sky130/attempts/first.sizes.tcl]
set variants {committed latch_wide input_long long_wide long_wide_narrow long_wide_standard}

proc near {value expected tolerance what} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance * abs($expected)} {
        error "$what = $value, expected $expected within [expr {100 * $tolerance}] %"
    }
}

# Runs body with gmid::avt reading path instead of the built AVT file
proc with_avt_file {path body} {
    rename gmid::avt_path gmid::avt_path_built
    proc gmid::avt_path {kitname device} [list return $path]
    catch {uplevel 1 $body} message options
    rename gmid::avt_path {}
    rename gmid::avt_path_built gmid::avt_path
    return -options $options $message
}

# PAIRS AND PELGROM
test offset_model.pairs_of_committed {
    set pairs [offset::pairs $committed]
    expect {[dict keys $pairs] eq {input boost latch_n latch_p reset_latch reset_drain}} "pairs [dict keys $pairs]"
    expect {[dict get $pairs input] eq {device nfet_01v8 w 6.0 l 0.3}} "input [dict get $pairs input]"
    expect {[dict get $pairs boost] eq {device nfet_01v8 w 2.0 l 0.3}} "boost [dict get $pairs boost]"
    expect {[dict get $pairs latch_p] eq {device pfet_01v8_lvt w 2.0 l 0.35}} "latch_p [dict get $pairs latch_p]"
}

# Input pair of the committed cell: AVT 7.64488 mV um (build/gmid/sky130/nfet_01v8.avt), one side
# 6 units of 2 fingers of 0.5 um = 6 um at L 0.3 um, so 7.64488 / sqrt(6 * 0.3) = 7.64488 / 1.34164 = 5.698 mV.
test offset_model.pelgrom_input_pair_by_hand {
    set side [dict get [offset::pairs $committed] input]
    near [offset::pelgrom sky130 [dict get $side device] [dict get $side w] [dict get $side l]] 5.698 0.001 "input sigma"
}

test offset_model.pair_without_device_fails {
    set broken $committed
    dict unset broken devices latch_p
    expect_error {*no device latch_p*} {offset::pairs $broken}
}

test offset_model.missing_avt_file_fails {
    expect_error {AVT file*not found*} {with_avt_file $cases/no_such.avt {offset::pelgrom sky130 nfet_01v8 6 0.3}}
}

test offset_model.garbled_avt_file_fails {
    expect_error {AVT file*avt_mv_um 7.6x is not a positive number*} {
        with_avt_file $cases/garbled.avt {offset::pelgrom sky130 nfet_01v8 6 0.3}
    }
}

test offset_model.kit_nokit_fails {
    expect_error {kit nokit has no rule file*} {offset::pelgrom nokit nfet_01v8 6 0.3}
    set broken $committed
    dict set broken kit name nokit
    expect_error {*nokit*} {offset::sigma $broken tt 0}
}

# LIMITS OF THE PHASE MODEL
# At tt the input devices of the committed cell carry 1 % of the side current at VCM 0.68 V, the least that
# boost::share takes as on.
test offset_model.vcm_with_input_off_fails {
    expect_error {input devices are off at VCM 0.67 V*} {offset::model $committed tt 0.67 0}
}

test offset_model.vcm_just_on_passes {
    set model [offset::model $committed tt 0.69 0]
    expect {[dict get $model boost] > 1 && [dict get $model latch_n] > 1} "sensitivities $model"
}

test offset_model.vcm_above_supply_fails {
    expect_error {common mode 1.81 is not a voltage between 0 and VDD*} {offset::model $committed tt 1.81 0}
}

# SHARES
test offset_model.largest_share_either_order {
    expect {[offset::largest {boost 0.3 latch_n 0.6}] eq "latch_n"}
    expect {[offset::largest {latch_n 0.6 boost 0.3}] eq "latch_n"}
}

test offset_model.largest_share_garbled_fails {
    expect_error {share x of boost is not a number} {offset::largest {latch_n 0.6 boost x}}
    expect_error {no shares*} {offset::largest {}}
}

# CALIBRATION FIT
# Hand values: factors exp((ln 2 + ln 0.5) / 2) = 1 and sqrt(0.9 * 1.1) = 0.995, constants sqrt((0.3^2 + 0.4^2) / 2) = 0.3536
proc point {label measured model} {
    return [dict create label $label measured $measured model $model]
}
set fit_model {input 1.0 boost 0.5 latch_n 1.0 latch_p 0 reset_latch 0 reset_drain 0}

test offset_model.fit_by_hand {
    set fit [offset::fit [list \
        [point a {input 2.0 boost 0.45 latch_n 1.1 latch_p 0.3 reset_latch 0.0 reset_drain 0.0} $fit_model] \
        [point b {input 0.5 boost 0.55 latch_n 0.9 latch_p -0.4 reset_latch 0.0 reset_drain 0.0} $fit_model]]]
    near [lindex [dict get $fit input] 1] 1.0 1e-9 "input factor"
    near [lindex [dict get $fit boost] 1] 0.99499 1e-4 "boost factor"
    near [lindex [dict get $fit latch_p] 1] 0.35355 1e-4 "latch_p constant"
    expect {[lindex [dict get $fit latch_p] 0] eq "constant" && [lindex [dict get $fit boost] 0] eq "factor"} "kinds $fit"
}

test offset_model.fit_sign_against_model_fails {
    expect_error {*boost measured -0.45 against the model's 0.5, which differ in sign} {
        offset::fit [list [point a {input 1.0 boost -0.45 latch_n 1.1 latch_p 0.3 reset_latch 0 reset_drain 0} $fit_model]]
    }
}

test offset_model.fit_missing_pair_fails {
    expect_error {*no measured sensitivity of latch_n} {
        offset::fit [list [point a {input 1.0 boost 0.45 latch_p 0.3 reset_latch 0 reset_drain 0} $fit_model]]
    }
}

test offset_model.use_garbled_calibration_fails {
    expect_error {calibration names tail*} {offset::use {tail {factor 1.0}}}
    expect_error {calibration of boost is 'factor'*} {offset::use {boost factor}}
}

# NOISE BY HAND
# Committed cell at tt, 27 C, VCM 0.9 V, schematic (wiring 0), no calibration, gamma 1:
#   kT = 1.380649e-23 * 300.15 = 4.1440e-21 J
#   boost::share: gm_input 0.9239 mS, gm_boost 0.7492 mS, ratio 0.8109
#   integration::solve: drain C 5.479 fF, gain G 1.1592, so G C = 6.3513e-15 F
#   regeneration: gm_n 0.6351 mS, gm_p 0.1979 mS, gm of the latch 0.6387 mS, latch C 12.23 fF
#   latch sensitivity s = 1 / G = 0.8626; reset capacitances: drain 5.337 fF, latch node 6.932 fF
#   input        4 kT / (G C)               = 1.6576e-20 / 6.3513e-15 = 2.610e-6 V^2, 1.615 mV
#   boost        4 kT ratio / (G C)         = 2.610e-6 * 0.8109 = 2.116e-6 V^2, 1.455 mV
#   latch_n      2 kT gm_n s^2 / (gm C)     = 8.288e-21 * 0.6351e-3 * 0.7441 / (0.6387e-3 * 12.23e-15) = 5.014e-7 V^2, 0.708 mV
#   latch_p      2 kT gm_p s^2 / (gm C)     = 1.562e-7 V^2, 0.395 mV
#   reset_drain  2 kT / C / G^2             = 8.288e-21 / 5.337e-15 / 1.3438 = 1.156e-6 V^2, 1.075 mV
#   reset_latch  2 kT s^2 / C               = 8.288e-21 * 0.7441 / 6.932e-15 = 8.897e-7 V^2, 0.943 mV
#   total 7.429e-6 V^2, so 2.726 mV rms
# The figures that other procs give are checked first, so that a change there reads as such.
test offset_model.noise_by_hand {
    offset::use {}
    set estimate [noise::estimate $committed tt 0]
    set inputs [dict get $estimate inputs]
    foreach {name value} {gm_input 0.9239e-3 gm_boost 0.7492e-3 drain 5.479e-15 gain 1.1592 gm_n 0.6351e-3
            gm_p 0.1979e-3 gm_latch 0.6387e-3 latch 12.23e-15 latch_sensitivity 0.8626 drain_reset 5.337e-15
            latch_reset 6.932e-15} {
        near [dict get $inputs $name] $value 0.002 "$name, which the hand calculation takes from the other procs,"
    }
    foreach {term value} {input 1.615 boost 1.455 latch_n 0.708 latch_p 0.395 reset_drain 1.075 reset_latch 0.943} {
        near [dict get $estimate terms $term] $value 0.002 "noise term $term (mV)"
    }
    near [dict get $estimate noise_mv] 2.726 0.002 "noise_mv"
}

test offset_model.noise_without_device_fails {
    set broken $committed
    dict unset broken devices latch_p
    expect_error {*no device latch_p*} {noise::estimate $broken tt 0}
    dict set broken kit name nokit
    expect_error {*nokit*} {noise::estimate $broken tt 0}
}

# GATE SHIFT RUNS
test offset_model.calibration_points_nokit_fails {
    expect_error {*nokit*} {offset::calibration_points nokit}
}

# The calibration points of offset::calibration_points, none of which is one of the six variants below
set points [offset::calibration_points sky130]
set calibrated [catch {offset::calibrate $points $folder/calibration} calibration]
set other_side [catch {offset::measure [list [list input_n [list $committed tt input n]]] $folder} input_n]
set past_bound [catch {offset::measure [list [list past_bound [list $committed tt input p -160]]] $folder} past_bound_message]

proc calibration {} {
    global calibrated calibration
    if {$calibrated} {
        error "calibration failed: $calibration"
    }
    return $calibration
}

# A -10 mV source in series with the INP gates is 10 mV less input, so the offset is -10 mV, and on the INN
# gates +10 mV; the search leaves 18 uV
test offset_model.shift_input_is_one {
    near [dict get [lindex [dict get [calibration] points] 0] measured input] 1.0 0.02 "input sensitivity, side p"
}

test offset_model.shift_sign_follows_side {
    if {$other_side} {
        error $input_n
    }
    near [dict get $input_n input_n] -1.0 0.02 "input sensitivity, side n"
}

test offset_model.shift_past_bound_fails {
    expect {$past_bound} "a shift of -160 mV gave [list $past_bound_message]"
    expect {[string match {*printed no offset_mv*} $past_bound_message]} $past_bound_message
}

test offset_model.shift_of_no_pair_fails {
    expect_error {tail is not a device pair*} {offset::shifted $committed tail p -10}
    expect_error {side q is neither p nor n} {offset::shifted $committed input q -10}
}

# MODEL AGAINST THE MEASURED SIGMAS
# tests/cases/offset_model/figures.txt holds 40 mismatch samples of each variant at tt on the schematic,
# written by measure.tcl beside it. The model is calibrated on the points above only.
proc measured {variant} {
    global cases
    set lines [split [string trim [read_file $cases/figures.txt]] \n]
    if {![string match "# written by *" [lindex $lines 0]]} {
        error "$cases/figures.txt does not name the command that wrote it"
    }
    foreach line $lines {
        if {[string index $line 0] eq "#"} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]]} {
            error "$cases/figures.txt: can't read '$line'"
        }
        if {[lindex $line 0] eq $variant} {
            return [lindex $line 1]
        }
    }
    error "$cases/figures.txt has no variant $variant"
}

foreach variant $variants {
    test offset_model.sigma_$variant [string map [list VARIANT $variant] {
        offset::use [dict get [calibration] calibration]
        set sigma [offset::sigma [sizes::read $cases/VARIANT.sizes.tcl] tt 0]
        near [dict get $sigma sigma_mv] [measured VARIANT] 0.25 "sigma of VARIANT (shares [dict get $sigma shares])"
    }]
}
offset::use {}
