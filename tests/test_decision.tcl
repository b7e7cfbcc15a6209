# Decision-time bench through the plain ngspice path, at the tt corner

source benches/run.tcl

set deck benches/decision.sp
set good design/sky130/attempts/first.sizes.tcl
set cases tests/cases/decision

set group decision
source tests/bench_runs.tcl

proc near {figures name expected tolerance} {
    set value [figure $figures $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name = $value, expected $expected within $tolerance"
    }
}


# A fake-cell run with one scenario of delays
proc start_fake {name} {
    global deck cases
    start $name [string map [list DECK $deck CASES $cases NAME $name] {
        bench::run sky130 tt DECK [list CASES/fake_cell.spice CASES/fake_NAME.spice] $folder
    }]
}

start real_cell [string map [list DECK $deck GOOD $good] {
    write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
    bench::run sky130 tt DECK [list $folder/strongarm_boosted.spice] $folder
}]

# The real cell is renamed to strongarm_boosted_real, which the wrapper calls with INP and INN exchanged
start swapped_inputs [string map [list DECK $deck GOOD $good CASES $cases] {
    write_real_cell GOOD $folder/strongarm_boosted_real.spice
    bench::run sky130 tt DECK [list $folder/strongarm_boosted_real.spice CASES/swapped_inputs.spice] $folder
}]

start missing_dut [string map [list DECK $deck CASES $cases] {
    bench::run sky130 tt DECK [list CASES/no_dut.spice] $folder
}]

# The deck cut off inside its control block, after the line that starts the loop over cases
start cut_off_deck [string map [list DECK $deck GOOD $good] {
    set lines [split [read_file DECK] \n]
    set last [lsearch -glob $lines {foreach case *}]
    if {$last < 0} {
        error "DECK has no loop over cases to cut in"
    }
    write_file $folder/cut.sp [join [lrange $lines 0 $last] \n]\n
    write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
    bench::run sky130 tt $folder/cut.sp [list $folder/strongarm_boosted.spice] $folder
}]

# The deck with its tran line misspelt as trna
start broken_control_line [string map [list DECK $deck GOOD $good] {
    set text [read_file DECK]
    set broken [regsub -line {^(\s*)tran } $text {\1trna }]
    if {$broken eq $text} {
        error "DECK has no tran line to break"
    }
    write_file $folder/broken.sp $broken
    write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
    bench::run sky130 tt $folder/broken.sp [list $folder/strongarm_boosted.spice] $folder
}]

# Cells that the run log names as giving no valid decision, each as {cell cycle}
proc voided {name} {
    set found {}
    foreach {-> cell cycle} [regexp -all -inline -line {^decision: cell (\w+) gave no valid decision in cycle (\d)$} [run_log $name]] {
        lappend found [list $cell $cycle]
    }
    return $found
}

foreach scenario {steady_ratio idle_ratio other_output late_decision mid_negative_slower mid_positive_slower
        ratio_negative_greater ratio_positive_greater negative_wrong_after_idle negative_wrong_in_steady_cycle
        negative_silent negative_just_late negative_just_in_time negative_garbled} {
    start_fake $scenario
}

# REAL CELL
test decision.real_cell_gives_all_figures {
    set figures [finish real_cell]
    foreach name {tdec_ps tdec_high_ps tdec_low_ps cm_ratio} {
        figure $figures $name
    }
    set tdec [figure $figures tdec_ps]
    expect {$tdec > 0 && $tdec < 2000} "tdec_ps = $tdec"
}

test decision.swapped_inputs_give_no_tdec {
    set figures [finish swapped_inputs]
    expect {![dict exists $figures tdec_ps]} "tdec_ps is printed"
    expect {[regexp -line {^decision: cell mid } [run_log swapped_inputs]]} "no decision line for the mid cell"
}

# BROKEN RUNS
test decision.garbled_negative_delay_fails {
    expect_error {ngspice*} {finish negative_garbled}
}

test decision.missing_dut_fails {
    expect_error {ngspice*} {finish missing_dut}
}

test decision.cut_off_deck_fails {
    expect_error {ngspice*} {finish cut_off_deck}
}

test decision.broken_control_line_fails {
    expect_error {ngspice*} {finish broken_control_line}
}

# WORST PICK
# The fake cell answers after delays set in its scenario file, so every figure is known by hand.
test decision.tdec_steady_cycle_slower {
    near [finish steady_ratio] tdec_ps 300 2
}

test decision.tdec_idle_cycle_slower {
    near [finish idle_ratio] tdec_ps 450 2
}

test decision.cm_ratio_steady_cycle_greater {
    set figures [finish steady_ratio]
    near $figures tdec_low_ps 900 2
    near $figures tdec_high_ps 400 2
    near $figures cm_ratio 2.588 0.01
}

test decision.cm_ratio_idle_cycle_greater {
    set figures [finish idle_ratio]
    near $figures tdec_low_ps 800 2
    near $figures tdec_high_ps 300 2
    near $figures cm_ratio 4.0 0.01
}

# WORST SIGN
# The fake cell answers -1 mV after its own delays, and each figure takes the worse sign.
test decision.tdec_negative_sign_slower {
    near [finish mid_negative_slower] tdec_ps 440 2
}

test decision.tdec_positive_sign_slower {
    near [finish mid_positive_slower] tdec_ps 430 2
}

test decision.cm_ratio_negative_sign_greater {
    set figures [finish ratio_negative_greater]
    near $figures tdec_low_ps 900 2
    near $figures tdec_high_ps 300 2
    near $figures cm_ratio 3.6 0.01
}

test decision.cm_ratio_positive_sign_greater {
    set figures [finish ratio_positive_greater]
    near $figures tdec_low_ps 880 2
    near $figures tdec_high_ps 300 2
    near $figures cm_ratio 4.0 0.01
}

# WRONG-OUTPUT VOIDS
# The fake cell keeps its steady delays on every edge after the first, so a fault in the steady cycle shows
# in cycle 1, after the opposite decision, and in cycle 2, after the same decision.
test decision.other_output_crossing_voids_tdec {
    set figures [finish other_output]
    expect {![dict exists $figures tdec_ps]} "tdec_ps is printed"
    expect {[voided other_output] eq {{mid 1} {mid 2}}} "voided [voided other_output]"
    near $figures tdec_high_ps 300 2
    near $figures tdec_low_ps 300 2
    near $figures cm_ratio 1.0 0.01
}

test decision.late_decision_voids_tdec_high {
    set figures [finish late_decision]
    foreach name {tdec_high_ps cm_ratio} {
        expect {![dict exists $figures $name]} "$name is printed"
    }
    expect {[regexp -line {^decision: cell high gave no valid decision in cycle 0$} [run_log late_decision]]}
    near $figures tdec_ps 300 2
    near $figures tdec_low_ps 300 2
}

test decision.negative_wrong_after_idle_voids_tdec {
    set figures [finish negative_wrong_after_idle]
    expect {[voided negative_wrong_after_idle] eq {{mid_negative 0}}} "voided [voided negative_wrong_after_idle]"
    expect {![dict exists $figures tdec_ps]} "tdec_ps is printed"
    near $figures tdec_low_ps 300 2
    near $figures tdec_high_ps 300 2
    near $figures cm_ratio 1.0 0.01
}

test decision.negative_wrong_in_steady_cycle_voids_tdec_high {
    set figures [finish negative_wrong_in_steady_cycle]
    expect {[voided negative_wrong_in_steady_cycle] eq {{high_negative 1} {high_negative 2}}} \
        "voided [voided negative_wrong_in_steady_cycle]"
    foreach name {tdec_high_ps cm_ratio} {
        expect {![dict exists $figures $name]} "$name is printed"
    }
    near $figures tdec_ps 300 2
    near $figures tdec_low_ps 300 2
}

test decision.negative_without_decision_voids_tdec {
    set figures [finish negative_silent]
    expect {[voided negative_silent] eq {{mid_negative 0} {mid_negative 1} {mid_negative 2}}} \
        "voided [voided negative_silent]"
    expect {![dict exists $figures tdec_ps]} "tdec_ps is printed"
    near $figures tdec_low_ps 300 2
    near $figures tdec_high_ps 300 2
    near $figures cm_ratio 1.0 0.01
}

# HIGH PHASE OF -1 MV
# The high phase ends 1.95 ns after CLK crosses VDD/2.
test decision.negative_just_past_high_phase_voids_tdec_high {
    set figures [finish negative_just_late]
    expect {[voided negative_just_late] eq {{high_negative 0}}} "voided [voided negative_just_late]"
    foreach name {tdec_high_ps cm_ratio} {
        expect {![dict exists $figures $name]} "$name is printed"
    }
    near $figures tdec_ps 300 2
    near $figures tdec_low_ps 300 2
}

test decision.negative_just_within_high_phase_counts {
    set figures [finish negative_just_in_time]
    expect {[voided negative_just_in_time] eq {}} "voided [voided negative_just_in_time]"
    near $figures tdec_high_ps 1930 2
    near $figures cm_ratio 1.0 0.01
    near $figures tdec_ps 300 2
    near $figures tdec_low_ps 300 2
}

# CORNERS AND INPUTS
test decision.unknown_corner_fails {
    expect_error {*corner nocorner is not in*} {
        bench::run sky130 nocorner $deck [list $cases/fake_cell.spice] build/tests/decision_unknown_corner
    }
}

test decision.missing_limits_file_fails {
    expect_error {*limits file*not found*} {bench::corners $cases/no_such.limits.toml}
}

test decision.garbled_corner_line_fails {
    expect_error {*can't read the corner line 'vdd 1.8'*} {bench::corners $cases/garbled_corner.limits.toml}
}

test decision.empty_corner_value_fails {
    expect_error {*vdd*} {bench::corners $cases/empty_value.limits.toml}
}

test decision.unclosed_quote_fails {
    expect_error {*process*} {bench::corners $cases/unclosed_quote.limits.toml}
}

test decision.corner_named_twice_fails {
    expect_error {*tt*} {bench::corners $cases/corner_twice.limits.toml}
}

test decision.locked_limits_corners_read {
    set corners [bench::corners signoff/sky130.limits.toml]
    expect {[lsort [dict keys $corners]] eq {ff_hot ss_cold ss_hot tt}} "corners [dict keys $corners]"
    expect {[dict get $corners tt process] eq "tt" && [dict get $corners tt vdd] == 1.8 && [dict get $corners tt temp] == 27}
}

test decision.missing_deck_or_netlist_fails {
    expect_error {*deck*not found*} {
        bench::run sky130 tt $cases/no_such_deck.sp [list $cases/fake_cell.spice] build/tests/decision_missing_deck
    }
    expect_error {*cell netlist*not found*} {
        bench::run sky130 tt $deck [list $cases/no_such_cell.spice] build/tests/decision_missing_netlist
    }
}

test decision.supply_not_a_voltage_fails {
    expect_error {*supply 1.8V is not a voltage*} {
        bench::run sky130 tt $deck [list $cases/fake_cell.spice] build/tests/decision_bad_supply 0 1 1.8V
    }
}

# Runs that a failed case left unread
foreach name [array names runs] {
    catch {finish $name}
}
