# Pelgrom fit: the fitted AVT against mismatch runs at a third gate area and against the kits' own coefficients

source gmid/mismatch.tcl

set group gmid_avt
source tests/bench_runs.tcl

set scratch build/tests/gmid_avt
file delete -force $scratch
file mkdir $scratch

# THIRD AREA
# 40 pairs of 2 by 0.5 um, between the two areas of the fit, with a seed that the fit does not use
set third {2.0 0.5 40 303}
set devices {sky130 nfet_01v8 sky130 pfet_01v8 sky130 nfet_01v8_lvt sky130 pfet_01v8_lvt sg13g2 sg13_lv_nmos sg13g2 sg13_lv_pmos}
foreach {kitname device} $devices {
    start third_$device [string map [list KIT $kitname DEVICE $device THIRD $third] {
        source gmid/mismatch.tcl
        gmid::pairs KIT DEVICE {*}THIRD $folder
    }]
}

foreach {kitname device} $devices {
    test gmid.avt_third_area_$device [string map [list KIT $kitname DEVICE $device] {
        lassign $third width length
        set predicted [expr {[gmid::avt KIT DEVICE] / sqrt($width * $length)}]
        set measured [dict get [finish third_DEVICE] sigma_mv]
        expect {abs($measured - $predicted) <= 0.2 * $predicted} \
            "sigma $measured mV over 40 pairs of $width by $length um, $predicted mV from the fitted AVT"
    }]
}

# KITS' OWN COEFFICIENTS
# A parameter of a kit's model file, as written there
proc kit_parameter {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "\\m$name\\s*=\\s*(\[0-9.eE+-\]+)" $text -> value]} {
        error "$path has no $name"
    }
    return $value
}

# SG13G2 draws delvto per device with sigma delvto_mm / sqrt(W L), so a pair spreads by sqrt(2) times that.
# Its width, length and mobility terms add a little at these areas.
foreach {device parameter} {sg13_lv_nmos sg13g2_lv_nmos_delvto_mm sg13_lv_pmos sg13g2_lv_pmos_delvto_mm} {
    test gmid.avt_against_kit_$device [string map [list DEVICE $device PARAMETER $parameter] {
        set library $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
        set hand [expr {sqrt(2) * 1e3 * [kit_parameter $library PARAMETER]}]
        set fitted [gmid::avt sg13g2 DEVICE]
        expect {abs($fitted - $hand) <= 0.2 * $hand} "fitted $fitted mV um, $hand mV um by hand"
    }]
}

# SKY130 scales the delvto of nfet_01v8 by (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999), as its
# subcircuit in the kit's models_fet.spice writes it, so each area has its own coefficient.
test gmid.sigma_against_kit_nfet_01v8 {
    set global $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_global.spice
    set coefficient [expr {1e3 * [kit_parameter $global sw_mm_vth0_sky130_fd_pr__nfet_01v8]}]
    foreach area [dict get [gmid::read_avt [gmid::avt_path sky130 nfet_01v8]] areas] {
        set w [dict get $area w]
        set l [dict get $area l]
        set scale [expr {(0.064 / $l + 0.992) * (0.245 / $w + 0.965) * (0.056 / ($w * $l) + 0.999)}]
        set hand [expr {sqrt(2) * $coefficient * $scale / sqrt($w * $l)}]
        set measured [dict get $area sigma_mv]
        expect {abs($measured - $hand) <= 0.2 * $hand} "$w by $l um: $measured mV, $hand mV by hand"
    }
}

# FIT
test gmid.fit_in_either_order {
    set small {w 1.0 l 0.15 sigma_mv 25.0}
    set large {w 4.0 l 1.0 sigma_mv 3.0}
    set one [gmid::fit [list $small $large]]
    set other [gmid::fit [list $large $small]]
    expect {abs($one - $other) < 1e-12} "$one one way, $other the other"
    expect {abs($one - sqrt(25.0 * sqrt(0.15) * 3.0 * 2.0)) < 1e-9} "fit $one"
}

test gmid.fit_of_one_area_fails {
    expect_error {*two gate areas*} {gmid::fit [list {w 1.0 l 0.15 sigma_mv 25.0}]}
}

test gmid.fit_without_sigma_fails {
    expect_error {*no positive sigma_mv*} {gmid::fit [list {w 1.0 l 0.15} {w 4.0 l 1.0 sigma_mv 3.0}]}
}

test gmid.fit_of_zero_sigma_fails {
    expect_error {*no positive sigma_mv*} {gmid::fit [list {w 1.0 l 0.15 sigma_mv 0} {w 4.0 l 1.0 sigma_mv 3.0}]}
}

# STATISTICS
test gmid.statistics_by_hand {
    set figures [gmid::statistics {1 2 3 4}]
    expect {abs([dict get $figures mean_mv] - 2.5) < 1e-12}
    expect {abs([dict get $figures sigma_mv] - sqrt(5.0 / 3.0)) < 1e-12} "sigma [dict get $figures sigma_mv]"
}

test gmid.statistics_of_one_value_fails {
    expect_error {*too few*} {gmid::statistics {1.0}}
}

test gmid.statistics_of_garbled_value_fails {
    expect_error {*'2,5' is not a number*} {gmid::statistics {1.0 2,5 3.0}}
}

# AVT FILES
proc avt_text {} {
    return "kit sky130\ndevice nfet_01v8\ncorner tt\narea w 1 l 0.15 pairs 100 seed 101 sigma_mv 25 mean_mv 0.8 avt_mv_um 9.7\narea w 4 l 1 pairs 100 seed 202 sigma_mv 3 mean_mv 0.1 avt_mv_um 6\navt_mv_um 7.6\nend\n"
}

test gmid.avt_file_reads {
    write_file $scratch/good.avt [avt_text]
    expect {[dict get [gmid::read_avt $scratch/good.avt] avt_mv_um] == 7.6}
}

test gmid.avt_file_missing_fails {
    expect_error {*not found*} {gmid::read_avt $scratch/no_such.avt}
}

test gmid.avt_file_cut_fails {
    write_file $scratch/cut.avt [string map {"end\n" ""} [avt_text]]
    expect_error {*no end line*} {gmid::read_avt $scratch/cut.avt}
}

test gmid.avt_file_garbled_area_fails {
    write_file $scratch/garbled.avt [string map {"seed 202 " ""} [avt_text]]
    expect_error {*can't read the area*} {gmid::read_avt $scratch/garbled.avt}
}

test gmid.avt_file_negative_fails {
    write_file $scratch/negative.avt [string map {"avt_mv_um 7.6" "avt_mv_um -7.6"} [avt_text]]
    expect_error {*not a positive number*} {gmid::read_avt $scratch/negative.avt}
}

test gmid.avt_file_unknown_key_fails {
    write_file $scratch/unknown.avt [string map {"corner tt" "corners tt"} [avt_text]]
    expect_error {*unknown key corners*} {gmid::read_avt $scratch/unknown.avt}
}

# RUNS
test gmid.raw_file_garbled_fails {
    write_file $scratch/garbled.raw "Title: x\nVariables:\n\t0\tv(a1)\tvoltage\n\t1\tv(b1)\tvoltage\nValues:\n 0\t\t0.61\n\t0.6x\n"
    expect_error {*'0.6x' is not a number*} {gmid::raw_op $scratch/garbled.raw}
}

test gmid.raw_file_short_fails {
    write_file $scratch/short.raw "Title: x\nVariables:\n\t0\tv(a1)\tvoltage\n\t1\tv(b1)\tvoltage\nValues:\n 0\t\t0.61\n"
    expect_error {*2 variables and 1 values*} {gmid::raw_op $scratch/short.raw}
}

test gmid.pairs_below_minimum_width_fail {
    expect_error {*below the kit's 0.42 um*} {gmid::pairs sky130 nfet_01v8 0.3 0.15 10 1 $scratch/narrow}
}

test gmid.one_pair_fails {
    expect_error {*too few*} {gmid::pairs sky130 nfet_01v8 1.0 0.15 1 1 $scratch/one}
}

test gmid.pairs_of_unknown_kit_fail {
    expect_error {*kit nokit*} {gmid::pairs nokit nfet_01v8 1.0 0.15 10 1 $scratch/nokit}
}

# Runs that a failed case left unread
foreach name [array names runs] {
    catch {finish $name}
}
