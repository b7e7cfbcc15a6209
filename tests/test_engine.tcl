# Sizing engine: limits, ranking, search and the design that it always writes

source sizer/engine.tcl

set cases tests/cases/engine
set scratch build/tests/engine
file delete -force $scratch
file mkdir $scratch
set limits [engine::limits signoff/sky130.limits.toml]

# A prediction of every row at one corner each, with the values given replaced
proc predicted {args} {
    set predicted [dict create decision_time {ss_hot 500 ss_cold 480} cm_ratio {ss_cold 1.2} \
        offset_sigma {tt 20} noise {tt 2} energy {ff_hot 250} leakage {ff_hot 5}]
    foreach {row corner value} $args {
        dict set predicted $row $corner $value
    }
    return $predicted
}

proc choice {limits a b} {
    set candidates [list [list a [engine::key [lindex $a 1] $limits]] [list b [engine::key [lindex $b 1] $limits]]]
    set labels [list [lindex $a 0] [lindex $b 0]]
    set first [lindex [engine::rank $candidates] 0 0]
    set second [lindex [engine::rank [lreverse $candidates]] 0 0]
    if {$first ne $second} {
        error "the order of the list changed the choice: $first, then $second"
    }
    return [lindex $labels [expr {$first eq "b"}]]
}

# LIMITS
test engine.limits_binding_rows {
    expect {$limits eq {decision_time 700 cm_ratio 2.5 offset_sigma 6 noise 1.0 energy 300 leakage 200}} $limits
}

test engine.limits_missing_row_fails {
    expect_error {*no binding row energy, which the engine ranks} {engine::limits $cases/no_energy.limits.toml}
}

test engine.limits_stretch_row_is_not_binding {
    expect_error {*no binding row energy, which the engine ranks} {engine::limits $cases/energy_stretch.limits.toml}
}

test engine.limits_garbled_line_fails {
    expect_error {*can't read the spec line 'max 2.5'} {engine::limits $cases/garbled.limits.toml}
}

test engine.limits_missing_file_fails {
    expect_error {limits file * not found} {engine::limits $cases/no_such.limits.toml}
}

test engine.targets_take_the_margin {
    set targets [engine::targets $limits]
    expect {abs([dict get $targets decision_time] - 525) < 1e-9} "decision_time target [dict get $targets decision_time]"
    expect {abs([dict get $targets noise] - 0.7) < 1e-9} "noise target [dict get $targets noise]"
}

# KEY
# Once a check has corrected the models the guarded limit of decision time is 630 ps, and energy 270 fJ
set engine::corrections {decision_time {mean 1.0}}

test engine.key_guard_just_past {
    set key [engine::key [predicted decision_time ss_cold 630.1] $limits]
    expect {[lindex $key 0] == 1} "630.1 ps should miss the guarded limit: $key"
    set key [engine::key [predicted decision_time ss_cold 629.9] $limits]
    expect {[lindex $key 0] == 0} "629.9 ps should hold: $key"
}

# Energy has a guard of its own, 5 %, so its guarded limit is 285 fJ
test engine.key_energy_guard_just_past {
    set key [engine::key [predicted energy ff_hot 285.1] $limits]
    expect {[lindex $key 0] == 1} "285.1 fJ should miss the energy guard: $key"
    set key [engine::key [predicted energy ff_hot 284.9] $limits]
    expect {[lindex $key 0] == 0} "284.9 fJ should hold: $key"
}

test engine.key_worst_corner {
    set key [engine::key [predicted decision_time ss_hot 640 decision_time ss_cold 500] $limits]
    expect {[lindex $key 0] == 1} "the worse corner decides: $key"
    set key [engine::key [predicted decision_time ss_hot 500 decision_time ss_cold 640] $limits]
    expect {[lindex $key 0] == 1} "in both orders: $key"
}

test engine.key_missing_row_fails {
    set predicted [dict remove [predicted] leakage]
    expect_error {no prediction of row leakage} {engine::key $predicted $limits}
}

test engine.key_garbled_value_fails {
    expect_error {predicted energy at ff_hot is 'x', not a number} {engine::key [predicted energy ff_hot x] $limits}
}

# RANKING
test engine.rank_fewer_missed_rows_first {
    set slow [list slow [predicted decision_time ss_cold 650 energy ff_hot 200]]
    set hungry [list hungry [predicted energy ff_hot 275]]
    expect {[choice $limits $slow $hungry] eq "hungry"} "one miss each, hungry misses less"
    set both [list both [predicted decision_time ss_cold 650 energy ff_hot 275]]
    expect {[choice $limits $both $hungry] eq "hungry"} "two misses rank after one"
}

test engine.rank_smaller_miss_first {
    set a [list a [predicted energy ff_hot 350 decision_time ss_cold 600]]
    set b [list b [predicted energy ff_hot 360 decision_time ss_cold 500]]
    expect {[choice $limits $a $b] eq "a"} "the smaller energy miss wins over decision-time margin"
    expect {[choice $limits $b $a] eq "a"} "in both orders"
}

test engine.rank_margin_of_held_rows {
    set a [list a [predicted decision_time ss_cold 600]]
    set b [list b [predicted decision_time ss_cold 550]]
    expect {[choice $limits $a $b] eq "b"} "more decision-time margin wins"
    expect {[choice $limits $b $a] eq "b"} "in both orders"
}

test engine.rank_offset_before_margin_of_held_rows {
    set a [list a [predicted offset_sigma tt 18 decision_time ss_cold 600 energy ff_hot 280]]
    set b [list b [predicted offset_sigma tt 22 decision_time ss_cold 500 energy ff_hot 230]]
    expect {[choice $limits $a $b] eq "a"} "lower offset wins over margin on held rows"
    expect {[choice $limits $b $a] eq "a"} "in both orders"
}

test engine.wired_netlist_holds_the_wiring_table {
    set sizes [sizes::read design/sky130/strongarm_boosted.sizes.tcl]
    set text [engine::wired $sizes [netlist::write $sizes boosted]]
    set capacitors [regexp -all -inline -line {^CWIRE\d+ .*$} $text]
    expect {[llength $capacitors] == [llength [wiring::couplings sky130 $sizes]]} "[llength $capacitors] capacitors"
    set total 0.0
    foreach line $capacitors {
        lassign $line name net partner farads
        if {"LP" in [list $net $partner]} { set total [expr {$total + $farads}] }
    }
    expect {abs($total - [wiring::capacitance sky130 $sizes LP]) < 1e-20} "LP wiring $total"
    expect {[regexp {CWIRE\d+ [^\n]*\n\.ends } $text]} "the capacitors do not close the subcircuit"
}

test engine.wired_netlist_without_end_fails {
    set sizes [sizes::read design/sky130/strongarm_boosted.sizes.tcl]
    expect_error {no subcircuit end*} {engine::wired $sizes "* no subcircuit\n"}
}

test engine.rank_equal_shortfalls_fall_back_to_energy {
    set a [list a [predicted decision_time ss_cold 600 energy ff_hot 210]]
    set b [list b [predicted decision_time ss_cold 600 energy ff_hot 200]]
    expect {[choice $limits $a $b] eq "b"} "equal shortfalls, lower energy"
    expect {[choice $limits $b $a] eq "b"} "in both orders"
}

test engine.rank_offset_after_kept_rows {
    set a [list a [predicted offset_sigma tt 10]]
    set b [list b [predicted offset_sigma tt 12]]
    expect {[choice $limits $a $b] eq "a"} "lower offset at equal kept rows"
    set c [list c [predicted offset_sigma tt 8 energy ff_hot 290]]
    expect {[choice $limits $a $c] eq "a"} "offset gives way to an energy miss"
}

test engine.rank_equal_keys_by_label {
    set first [lindex [engine::rank [list [list y {0 0 0 0 1}] [list x {0 0 0 0 1}]]] 0 0]
    set second [lindex [engine::rank [list [list x {0 0 0 0 1}] [list y {0 0 0 0 1}]]] 0 0]
    expect {$first eq "x" && $second eq "x"} "$first, $second"
}

# Before any check the guard is doubled, so decision time holds up to 560 ps
test engine.key_uncorrected_guard_just_past {
    set engine::corrections {}
    set past [engine::key [predicted decision_time ss_cold 560.1 energy ff_hot 200] $limits]
    set held [engine::key [predicted decision_time ss_cold 559.9 energy ff_hot 200] $limits]
    set engine::corrections {decision_time {mean 1.0}}
    expect {[lindex $past 0] == 1} "560.1 ps should miss the uncorrected guard: $past"
    expect {[lindex $held 0] == 0} "559.9 ps should hold: $held"
}

set engine::corrections {}

# SEARCH AND WRITTEN DESIGN
# Two latch widths from the kit's start, with the models alone
set engine::stages {latch 1 {{{latch_n {w 0.6}} {latch_n {w 1.0}}}}}
set engine::simulate 0

test engine.unreachable_limits_still_write_a_design {
    set output $scratch/impossible.sizes.tcl
    set result [engine::size sky130 $output $scratch/impossible.md $scratch/impossible $cases/impossible.limits.toml]
    set sizes [sizes::read $output]
    expect {[dict get $sizes cell] eq "strongarm_boosted"}
    set missed [lsort -unique [lmap miss [dict get $result misses] {lindex $miss 0}]]
    expect {$missed eq [lsort {decision_time cm_ratio offset_sigma noise energy leakage}]} "rows named as misses: $missed"
    set report [read_file $scratch/impossible.md]
    expect {[string match "*Predicted miss: energy at ff_hot*" $report]} "the report names the energy miss"
}

test engine.written_sizes_name_their_command {
    set output $scratch/first.sizes.tcl
    engine::size sky130 $output $scratch/first.md $scratch/first
    set first [read_file $output]
    expect {[string match "# Written by make size (tclsh sizer/engine.tcl size sky130)*" $first]} [lindex [split $first \n] 0]
    engine::size sky130 $scratch/second.sizes.tcl $scratch/second.md $scratch/second
    expect {$first eq [read_file $scratch/second.sizes.tcl]} "two runs wrote different sizes"
}

test engine.nokit_fails {
    expect_error {kit nokit has no rule file in kits/} {engine::size nokit $scratch/nokit.sizes.tcl $scratch/nokit.md $scratch/nokit}
}

# A table cut before its end line fails before the search, and is not taken for a design that a model refuses
test engine.garbled_table_fails {
    set tables $scratch/tables
    file mkdir $tables/sky130
    foreach path [glob build/gmid/sky130/*] {
        file link -symbolic $tables/sky130/[file tail $path] [file normalize $path]
    }
    set cut $tables/sky130/nfet_01v8_lvt.tt.tsv
    file delete $cut
    set lines [split [read_file build/gmid/sky130/nfet_01v8_lvt.tt.tsv] \n]
    write_file $cut [join [lrange $lines 0 200] \n]
    set saved $nodes::folder
    set nodes::folder [file normalize $tables]
    set stopped [catch {engine::search sky130 $limits $scratch/garbled} message]
    set nodes::folder $saved
    expect {$stopped} "the search ran on a cut table"
    expect {[string match "*no end line*" $message]} $message
}

test engine.stage_with_unknown_device_fails {
    set saved $engine::stages
    set engine::stages {latch 1 {{{latch {w 0.6}}}}}
    set stopped [catch {engine::search sky130 $limits $scratch/unknown} message]
    set engine::stages $saved
    expect {$stopped && [string match "*names device latch, which the comparator has not" $message]} $message
}

set engine::stages {}
set engine::simulate 1

# LEAKAGE MODEL
# The committed schematic at ff_hot: the model gives the two inverter PMOS at VDS = VDD, 1.26 um each, and the
# off tail at the idle tail voltage
test engine.leakage_model_against_ngspice {
    set sizes [sizes::read design/sky130/attempts/first.sizes.tcl]
    set model [dict get [leakage::predict $sizes ff_hot] leakage_na]
    write_file $scratch/leakage.spice [netlist::write $sizes boosted]
    set figures [bench::run sky130 ff_hot benches/leakage.sp [list $scratch/leakage.spice] $scratch/leakage]
    set measured [dict get $figures leakage_na]
    expect {abs($model - $measured) <= 0.45 * $measured} "leakage at ff_hot: model $model nA, ngspice $measured nA"
}
