# Decision-time, cm_ratio, energy and node models of the sizing engine, against hand calculations and ngspice

source sizer/energy.tcl

set scratch build/tests/models
file delete -force $scratch
file mkdir $scratch
set cases tests/cases/models
set good design/sky130/attempts/first.sizes.tcl
set sizes [sizes::read $good]

# NGSPICE RUNS
# The committed schematic at three corners; at most three runs at once, so the energy run starts later
set group models/bench
source tests/bench_runs.tcl

proc start_bench {name corner deck} {
    global good
    start $name [string map [list GOOD $good CORNER $corner DECK $deck] {
        write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
        bench::run sky130 CORNER DECK [list $folder/strongarm_boosted.spice] $folder
    }]
}
start_bench decision_tt tt benches/decision.sp
start_bench decision_ss_cold ss_cold benches/decision.sp
start_bench points_tt tt $cases/points.sp

# Within a share of the expected value
proc within {value expected share {what ""}} {
    if {![string is double -strict $value] || abs($value - $expected) > $share * abs($expected)} {
        error "$what$value, expected $expected within [expr {100 * $share}] %"
    }
}

# Prediction against ngspice, printed for the table of predictions
proc against {name predicted measured share} {
    puts [format "  %s: predicted %.4g, ngspice %.4g (%+.1f %%)" $name $predicted $measured \
        [expr {100.0 * ($predicted - $measured) / $measured}]]
    within $predicted $measured $share "$name predicted "
}

# The model with another table folder, then the usual one and a fresh cache
proc with_folder {path body} {
    set saved $nodes::folder
    set nodes::folder $path
    nodes::forget
    catch {uplevel 1 $body} result options
    set nodes::folder $saved
    nodes::forget
    return -options $options $result
}

# HAND CALCULATIONS
# Committed sizes at tt, VCM = 0.9 V, wiring left out. Values are read from build/gmid/sky130 at grid points;
# a value between grid points is read at the nearest one, so each check holds within 10 %.

# Share, tt, VCM 0.9 V. The drains at 1.49 V put VDS near 1.45 V, read at 1.35 V, VSB 0 (nfet_01v8, L 0.3 um).
#   input VGS 0.86 V: id_w 17.55 uA/um x 6 um = 105.3 uA, gm/ID 8.616 S/A, gm 0.907 mS
#   boost VGS 1.76 V: id_w 284.1 uA/um x 2 um = 568.2 uA; side current 673.5 uA
#   share 568.2 / 673.5 = 0.844
#   tail (L 0.15 um, VGS 1.8 V) in triode, id_w 59.17 uA/um at VDS 50 mV and in proportion below:
#   32 um x 59.17 uA/um x V / 50 mV = 2 x 673.5 uA gives V = 35.6 mV, so the 0.04 V taken above holds
test models.hand_share_tt {
    set share [boost::share $sizes tt 0.9]
    within [dict get $share input_current] 105.3e-6 0.1 "input_current "
    within [dict get $share boost_current] 568.2e-6 0.1 "boost_current "
    within [dict get $share share] 0.844 0.1 "share "
    within [dict get $share gm_input] 0.907e-3 0.1 "gm_input "
    within [dict get $share tail_v] 0.0356 0.1 "tail_v "
}

# Integration, tt, VCM 0.9 V, with CLK as a step and the tail already at its integration voltage.
# Drains at VDD - VT/2 = 1.487 V; latch NMOS VT 0.626 V (nfet_01v8_lvt, L 0.15, VGS 0.9, VDS 0.45).
#   input drain Cdd 0.4958 fF/um x 6 um = 2.975 fF; boost drain Cdd 0.4993 x 2 = 0.999 fF
#   latch_n source, off (VGS 0.31 V): Cgd 0.2427 + 2 x junction 0.1993 (Cdd - Cgd at VGS 0, VDS 1.35) = 0.641 x 2 = 1.283 fF
#   reset_drain drain, off: Cdd 0.3713 + junction 0.2977 (one finger has twice the table's share) = 0.669 x 0.42 = 0.281 fF
#   Cp = 5.54 fF
#   t1 = Cp VT / I = 5.54 fF x 0.626 V / 673.5 uA = 5.15 ps; gain = gm VT / I = 0.907 mS x 0.626 V / 673.5 uA = 0.843
test models.hand_integration_tt {
    set saved $integration::edge
    set integration::edge 0
    set failed [catch {
        set tail [dict get [boost::share $sizes tt 0.9] tail_v]
        set result [integration::solve $sizes tt 0.9 0 $tail]
    } message]
    set integration::edge $saved
    if {$failed} {
        error $message
    }
    within [dict get $result drain_capacitance] 5.54e-15 0.1 "drain_capacitance "
    within [dict get $result time] 5.15e-12 0.1 "time "
    within [dict get $result gain] 0.843 0.1 "gain "
    within [dict get $result vt] 0.626 0.1 "vt "
}

# The clock edge and the tail's fall from idle make integration slower than the step, by less than the edge
test models.integration_edge_and_idle_slower_than_step {
    set saved $integration::edge
    set integration::edge 0
    set failed [catch {
        set step [integration::solve $sizes tt 0.9 0 [dict get [boost::share $sizes tt 0.9] tail_v]]
    } message]
    set integration::edge $saved
    if {$failed} {
        error $message
    }
    set full [integration::solve $sizes tt 0.9 0]
    expect {[dict get $full idle_tail_v] > [dict get $full tail_v]} "idle tail [dict get $full idle_tail_v] V not above [dict get $full tail_v] V"
    expect {[dict get $full time] > [dict get $step time]} "time [dict get $full time] s, step [dict get $step time] s"
    expect {[dict get $full time] < [dict get $step time] + $integration::edge} "time [dict get $full time] s"
}

# Regeneration, tt, VCM 0.9 V. Balanced point about LP 0.83 V, DP 30 mV above the tail; read at VDS 0.9 V, VSB 0.
#   latch_p (pfet_01v8_lvt, L 0.35) VSG 0.97 V: id_w 32.65 uA/um x 2 um = 65.3 uA, gm/ID 2.984, gds/ID 0.2836
#     gm_p 0.195 mS, gds_p 18.5 uS
#   latch_n (nfet_01v8_lvt, L 0.15) VGS 0.80 V at that current: gm/ID 8.958, gds/ID 0.5029, gm_n 0.585 mS, gds_n 32.8 uS
#   input pair in triode: 65.3 uA over 30 mV = 2.18 mS, which keeps 2.18 / (2.18 + 0.585 + 0.033) = 0.779 of gm_n - gds_n
#   gm_latch = 0.779 x (0.585 - 0.033) + 0.195 - 0.0185 = 0.607 mS
#   C_L: latch_n drain Cdd 0.4662 x 2 = 0.932, latch_n gate Cgg 1.154 x 2 = 2.308,
#        latch_p drain Cdd 0.2819 x 2 = 0.564, latch_p gate Cgg 2.231 x 2 = 4.462,
#        reset_latch drain (0.3251 + 0.2520) x 0.42 = 0.243, inverter_n gate Cgg 1.318 x 0.84 = 1.107,
#        inverter_p gate Cgg 1.272 x 1.26 = 1.603, gate-drain once more: 2 x 0.2294 x 2 + 2 x 0.02571 x 2 = 1.020
#        C_L = 12.24 fF
#   tau = 12.24 fF / 0.607 mS = 20.2 ps
test models.hand_regeneration_tt {
    set result [regeneration::solve $sizes tt 0.9 0]
    within [dict get $result latch_capacitance] 12.24e-15 0.1 "latch_capacitance "
    within [dict get $result gm_latch] 0.607e-3 0.1 "gm_latch "
    within [dict get $result tau] 20.2e-12 0.1 "tau "
    within [dict get $result latch_v] 0.83 0.1 "latch_v "
    set gain [dict get $result integration gain]
    within [dict get $result time] [expr {[dict get $result tau] * log(0.9 / ($gain * 1e-3))}] 1e-9 "time "
}

# Latch start, tt, VCM 0.9 V: the latch nodes and the drains fall together by the latch PMOS VT,
# 0.2839 V (pfet_01v8_lvt, L 0.35, VGS 0.9, VDS 0.45), at the side current of 673.5 uA
test models.start_time_formula_tt {
    set result [regeneration::solve $sizes tt 0.9 0]
    set integration [dict get $result integration]
    set start [regeneration::voltages $sizes tt 0.9 [dict get $integration tail_v] \
        [expr {1.8 - [dict get $integration vt] - 0.2839 / 2}] [expr {1.8 - 0.2839 / 2}] 0.0]
    set capacitance [expr {[dict get [nodes::capacitance $sizes tt LP $start 0] total] + [dict get [nodes::capacitance $sizes tt DP $start 0] total]}]
    within [dict get $result start_time] [expr {$capacitance * 0.2839 / 673.5e-6}] 0.1 "start_time "
}

# Output, tt: the output node at VDD/4 with LP at 0, 20 fF load
#   inverter_n drain, off: (Cdd 0.5895 + junction 0.3426) x 0.84 = 0.783 fF
#   inverter_p drain, VSG 1.8, VSD 1.35: (Cdd 0.2795 + junction 0.2228) x 1.26 = 0.633 fF
#   C = 21.42 fF; inverter_p (L 0.18) id_w 135.1 uA/um x 1.26 um = 170.2 uA
#   t4 = 21.42 fF x 0.9 V / 170.2 uA = 113.2 ps
test models.hand_output_tt {
    set output [regeneration::output $sizes tt 0.9 0]
    within [dict get $output capacitance] 21.42e-15 0.1 "capacitance "
    within [dict get $output current] 170.2e-6 0.1 "current "
    within [dict get $output time] 113.2e-12 0.1 "time "
    set phases [regeneration::phases $sizes tt 0.9 1e-3 0]
    within [dict get $phases total] [expr {[dict get $phases integration] + [dict get $phases start] \
        + [dict get $phases regeneration] + [dict get $phases output]}] 1e-9 "total "
}

# LIMITS
test models.vcm_above_vdd_fails {
    boost::share $sizes tt 1.8
    expect_error {*common mode 1.81 is not a voltage between 0 and VDD 1.8 V*} {boost::share $sizes tt 1.81}
    expect_error {*common mode 0 is not a voltage*} {boost::share $sizes tt 0}
}

test models.vcm_inputs_off_fails {
    expect_error {*input devices are off at VCM 0.2 V*} {boost::share $sizes tt 0.2}
    expect_error {*input devices are off at VCM 0.2 V*} {regeneration::decision_time $sizes tt 0.2 1e-3 0}
}

# The input devices carry 1 % of the side current at VCM 0.68 V at tt
test models.vcm_just_past_input_limit {
    expect_error {*input devices are off at VCM 0.67 V*} {boost::share $sizes tt 0.67}
    set share [boost::share $sizes tt 0.69]
    expect {1.0 - [dict get $share share] > 0.01} "input share [expr {1.0 - [dict get $share share]}]"
}

test models.input_length_past_table_fails {
    boost::share [sizes::read $cases/input_2um.sizes.tcl] tt 1.2
    expect_error {*input (nfet_01v8, tt): l 2.05 is outside the table's range 0.15 to 2.0*} {
        boost::share [sizes::read $cases/input_past_table.sizes.tcl] tt 1.2
    }
}

# The tail at the edge may start up to the common mode or the top of the VSB range, whichever is lower
test models.tail_start_past_range_fails {
    set top [expr {min(0.85, [lindex [dict get [nodes::table sky130 nfet_01v8 tt] vsb] end])}]
    integration::solve $sizes tt 0.85 0 $top
    expect_error "*tail voltage [expr {$top + 0.01}] at the edge is not between 0 and $top V*" {
        integration::solve $sizes tt 0.85 0 [expr {$top + 0.01}]
    }
    expect_error "*tail voltage -0.01 at the edge is not between 0*" {integration::solve $sizes tt 0.85 0 -0.01}
}

# The idle tail sits some 0.2 V below VCM at tt, so VCM 0.25 V above the top of the VSB range leaves it inside
# (0.888 V on a range to 0.9 V) and 0.3 V above takes it past
# The tables' VSB axis reaches VDD, so the common mode's own limit comes first: VDD passes, 10 mV above fails
test models.common_mode_at_supply_limit {
    set top [lindex [dict get [nodes::table sky130 nfet_01v8 tt] vsb] end]
    set tail [integration::idle_tail $sizes tt 1.8]
    expect {$tail <= $top} "idle tail $tail V above the table's $top V"
    integration::solve $sizes tt 1.8 0
    expect_error {common mode 1.81 is not a voltage between 0 and VDD*} {integration::solve $sizes tt 1.81 0}
}

test models.input_not_positive_fails {
    expect_error {*input 0 is not a positive voltage*} {regeneration::decision_time $sizes tt 0.9 0 0}
    expect_error {*input -0.001 is not a positive voltage*} {regeneration::decision_time $sizes tt 0.9 -0.001 0}
}

# An input that the integration lifts past the swing needs no regeneration; just below it needs a little
test models.large_input_skips_regeneration {
    set gain [dict get [integration::solve $sizes tt 0.9 0] gain]
    set above [regeneration::phases $sizes tt 0.9 [expr {1.01 * 0.9 / $gain}] 0]
    set below [regeneration::phases $sizes tt 0.9 [expr {0.99 * 0.9 / $gain}] 0]
    expect {[dict get $above regeneration] == 0} "regeneration [dict get $above regeneration] s above the swing"
    expect {[dict get $above total] > [dict get $above output]} "total [dict get $above total] s"
    expect {[dict get $below regeneration] > 0 && [dict get $below regeneration] < 1e-12} "regeneration [dict get $below regeneration] s below the swing"
}

test models.unknown_corner_fails {
    expect_error {*corner nocorner is not in signoff/sky130.limits.toml*} {regeneration::decision_time $sizes nocorner 0.9 1e-3 0}
}

test models.nokit_fails {
    set other $sizes
    dict set other kit name nokit
    expect_error {*kit nokit has no rule file*} {regeneration::decision_time $other tt 0.9 1e-3 0}
    expect_error {*kit nokit has no rule file*} {energy::predict $other tt 0}
}

test models.missing_table_fails {
    file mkdir $scratch/empty
    with_folder $scratch/empty {
        expect_error {*gm/ID table*empty/sky130/*.tt.tsv: not found*} {regeneration::decision_time $sizes tt 0.9 1e-3 0}
    }
}

# Copies of the tt tables with nfet_01v8 cut in half, and with one of its numbers garbled
test models.cut_table_fails {
    file mkdir $scratch/cut/sky130
    foreach path [glob build/gmid/sky130/*.tt.tsv] {
        file copy -force $path $scratch/cut/sky130
    }
    set text [read_file $scratch/cut/sky130/nfet_01v8.tt.tsv]
    write_file $scratch/cut/sky130/nfet_01v8.tt.tsv [string range $text 0 [expr {[string length $text] / 2}]]
    with_folder $scratch/cut {
        expect_error {*nfet_01v8.tt.tsv: no end line, the file is cut*} {regeneration::decision_time $sizes tt 0.9 1e-3 0}
    }
}

test models.garbled_table_fails {
    file mkdir $scratch/garbled/sky130
    foreach path [glob build/gmid/sky130/*.tt.tsv] {
        file copy -force $path $scratch/garbled/sky130
    }
    set lines [split [read_file $scratch/garbled/sky130/nfet_01v8.tt.tsv] \n]
    set row [lsearch -not -glob $lines #*]
    lset lines [expr {$row + 5}] [string map {e- x-} [lindex $lines [expr {$row + 5}]]]
    write_file $scratch/garbled/sky130/nfet_01v8.tt.tsv [join $lines \n]
    with_folder $scratch/garbled {
        expect_error {*nfet_01v8.tt.tsv: row 6: *is not a number*} {regeneration::decision_time $sizes tt 0.9 1e-3 0}
    }
}

test models.sizes_without_device_fails {
    set broken [dict remove $sizes devices]
    dict set broken devices [dict remove [dict get $sizes devices] inverter_p]
    expect_error {*sizes have no device inverter_p*} {regeneration::decision_time $broken tt 0.9 1e-3 0}
}

test models.unknown_node_or_voltage_fails {
    set voltages [integration::voltages $sizes tt 0.9 0.04 1.49]
    expect_error {*no node XP in the comparator*} {nodes::capacitance $sizes tt XP $voltages 0}
    expect_error {*no voltage given for node TAIL*} {nodes::capacitance $sizes tt DP [dict remove $voltages TAIL] 0}
}

# ORDER
# From a fresh cache, tt then ss_cold and ss_cold then tt give the same figures
test models.tables_in_either_order {
    set figures {}
    foreach order {{tt ss_cold} {ss_cold tt}} {
        nodes::forget
        set found [dict create]
        foreach corner $order {
            dict set found $corner [list [regeneration::decision_time $sizes $corner 0.9 1e-3 0] \
                [dict get [energy::predict $sizes $corner 0] energy_fj]]
        }
        lappend figures $found
    }
    foreach corner {tt ss_cold} {
        set first [dict get [lindex $figures 0] $corner]
        set second [dict get [lindex $figures 1] $corner]
        expect {$first eq $second} "$corner: $first, then $second"
    }
    expect {[dict get [lindex $figures 0] tt] ne [dict get [lindex $figures 0] ss_cold]} "tt and ss_cold give the same figures"
}

# A device whose drain lies below its source is read with the two swapped, in either order
test models.terminals_swap_in_both_orders {
    set upright [dict create VDD 1.8 VSS 0.0 CLK 1.8 INP 0.9 INN 0.9 TAIL 0.0 DP 0.2 DN 0.2 LP 1.0 LN 1.2 OUTP 0.0 OUTN 0.0]
    set swapped [dict merge $upright [dict create DP 1.0 LP 0.2]]
    set a [nodes::terminals $sizes tt LATCHNP $upright]
    set b [nodes::terminals $sizes tt LATCHNP $swapped]
    expect {[dict get $a drain] != [dict get $a source]} "drain and source alike: [dict get $a drain] F"
    expect {[dict get $a drain] == [dict get $b source]} "drain [dict get $a drain] F, swapped source [dict get $b source] F"
    expect {[dict get $a source] == [dict get $b drain]} "source [dict get $a source] F, swapped drain [dict get $b drain] F"
    expect {![dict get $a swapped] && [dict get $b swapped]}
}

# WIRING
test models.wiring_adds_capacitance_time_and_energy {
    set voltages [integration::voltages $sizes tt 0.9 0.04 1.49]
    set bare [dict get [nodes::capacitance $sizes tt DP $voltages 0] total]
    set wired [dict get [nodes::capacitance $sizes tt DP $voltages 1] total]
    within [expr {$wired - $bare}] [wiring::capacitance sky130 $sizes DP] 1e-9 "wiring on DP "
    expect {[wiring::capacitance sky130 $sizes DP] > 0}
    expect {[regeneration::decision_time $sizes tt 0.9 1e-3 1] > [regeneration::decision_time $sizes tt 0.9 1e-3 0]}
    expect {[dict get [energy::predict $sizes tt 1] energy_fj] > [dict get [energy::predict $sizes tt 0] energy_fj]}
}

# SECOND SIMULATION
# Static points within 20 %, or 30 mV for a voltage; decision time and energy within 30 %. A gap is a figure for
# the table of predictions; a factor of 2 or a swapped sign fails.
test models.ngspice_idle_tail_tt {
    set figures [finish points_tt]
    foreach share {0.5 0.45} name {idle_tail_mid idle_tail_low} {
        set predicted [integration::idle_tail $sizes tt [expr {$share * 1.8}]]
        set measured [figure $figures $name]
        puts [format "  %s: predicted %.4g V, ngspice %.4g V" $name $predicted $measured]
        expect {abs($predicted - $measured) < 0.03} "$name predicted $predicted V, ngspice $measured V"
    }
}

start_bench energy_ff_hot ff_hot benches/energy.sp

test models.ngspice_balanced_point_tt {
    set figures [finish points_tt]
    set point [regeneration::balanced $sizes tt 0.9]
    set result [regeneration::solve $sizes tt 0.9 0]
    set measured [figure $figures balanced_latch_v]
    expect {abs([figure $figures balanced_other_v] - $measured) < 1e-3} "the balanced cell left its balanced point"
    puts [format "  balanced_latch_v: predicted %.4g V, ngspice %.4g V" [dict get $point latch_v] $measured]
    expect {abs([dict get $point latch_v] - $measured) < 0.03} "latch_v [dict get $point latch_v] V"
    against balanced_current [dict get $point current] [expr {abs([figure $figures balanced_current])}] 0.2
    against gm_latch [dict get $result gm_latch] [figure $figures latch_conductance] 0.2
    against latch_capacitance [dict get $result latch_capacitance] [figure $figures latch_capacitance] 0.2
}

test models.ngspice_reset_tail_tt {
    against tail_reset_v [dict get [energy::predict $sizes tt 0] tail_reset_v] [figure [finish points_tt] reset_tail_v] 0.2
}

foreach corner {tt ss_cold} {
    foreach {figure share} {tdec_ps 0.5 tdec_low_ps 0.45 tdec_high_ps 0.85} {
        test models.ngspice_${figure}_$corner [string map [list CORNER $corner FIGURE $figure SHARE $share] {
            set predicted [expr {1e12 * [regeneration::decision_time $sizes CORNER [expr {SHARE * 1.8}] 1e-3 0]}]
            against "FIGURE at CORNER" $predicted [figure [finish decision_CORNER] FIGURE] 0.3
        }]
    }
    test models.ngspice_cm_ratio_$corner [string map [list CORNER $corner] {
        set predicted [regeneration::cm_ratio $sizes CORNER 0]
        set measured [figure [finish decision_CORNER] cm_ratio]
        expect {($predicted - 1) * ($measured - 1) > 0} "cm_ratio predicted $predicted, ngspice $measured: on either side of 1"
        against "cm_ratio at CORNER" $predicted $measured 0.3
    }]
}

test models.ngspice_energy_ff_hot {
    set energy [energy::predict $sizes ff_hot 0]
    against "energy_fj at ff_hot" [dict get $energy energy_fj] [figure [finish energy_ff_hot] energy_fj] 0.3
    puts [format "  crowbar_fj at ff_hot, within energy_fj: %.4g" [dict get $energy crowbar_fj]]
}

# Runs that a failed case left unread
foreach name [array names runs] {
    catch {finish $name}
}
