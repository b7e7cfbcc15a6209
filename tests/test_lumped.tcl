# Lumped copy of the extracted cell: the joining of each net's pieces, the limits it reads and its verdict

source sizer/lumped.tcl

set scratch build/tests/lumped
set cases tests/cases/lumped
file delete -force $scratch
file mkdir $scratch

# HELPERS
set limits {decision_time {decision tdec_ps 700.0} cm_ratio {decision cm_ratio 2.5} energy {energy energy_fj 300.0}}

# Runs of both benches at two corners, with the figures of each
proc runs {tt_decision ss_cold_decision tt_energy ss_cold_energy} {
    return [list [list decision tt $tt_decision] [list decision ss_cold $ss_cold_decision] \
        [list energy tt $tt_energy] [list energy ss_cold $ss_cold_energy]]
}

proc failing {runs} {
    global limits
    return [lindex [lumped::report net.spice $limits $runs] 0]
}

proc text_of {runs} {
    global limits
    return [lindex [lumped::report net.spice $limits $runs] 1]
}

set good_decision {tdec_ps 600 cm_ratio 1.2 said {}}
set good_energy {energy_fj 290 said {}}

# ------------------------------------------------------------------------------------------------ JOINING

test lumped.pieces_joined {
    set text [lumped::join_pieces [read_file $cases/pieces.spice] pieces]
    expect {![regexp {__a_|__label} [regsub -all {sky130_fd_pr__\w+} $text {}]]} "a piece is left: $text"
    expect {[regexp -line {^X0 dp INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.3$} $text]} $text
    expect {[regexp -line {^X1 dn INN tail VSS sky130_fd_pr__nfet_01v8 } $text]} $text
}

test lumped.resistors_within_a_net_dropped {
    set text [lumped::join_pieces [read_file $cases/pieces.spice] pieces]
    expect {![regexp -line {^R} $text]} $text
}

test lumped.capacitors_between_nets_kept {
    set text [lumped::join_pieces [read_file $cases/pieces.spice] pieces]
    expect {[regexp -line {^Cw0 dp tail 1e-16$} $text]} $text
    expect {[regexp -line {^Cw2 dn tail 3e-16$} $text]} $text
    expect {![regexp -line {^Cw1 } $text]} "the capacitor within dp is kept"
}

test lumped.resistor_between_nets_kept {
    set text [lumped::join_pieces "[read_file $cases/pieces.spice]\nRkit dp__a_1_2t1 dn 1000" pieces]
    expect {[regexp -line {^Rkit dp dn 1000$} $text]} $text
}

test lumped.garbled_element_fails {
    set text [string map {{Rw1 tail__a_3_4n2 tail 40} {Rw1 tail__a_3_4n2 tail}} [read_file $cases/pieces.spice]]
    expect_error {netlist pieces line 6: 'Rw1 tail__a_3_4n2 tail' is not NAME NODE NODE VALUE} {lumped::join_pieces $text pieces}
}

test lumped.unknown_element_fails {
    expect_error {*'L1 dp dn 1n' is no element*} {lumped::join_pieces "[read_file $cases/pieces.spice]\nL1 dp dn 1n" pieces}
}

test lumped.piece_without_net_fails {
    set text [string map {{Rw0 dp__a_1_2t1 dp} {Rw0 __a_1_2t1 dp}} [read_file $cases/pieces.spice]]
    expect_error {*node '__a_1_2t1' names no net*} {lumped::join_pieces $text pieces}
}

test lumped.netlist_without_device_fails {
    expect_error {netlist empty holds no device} {lumped::join_pieces "* nothing\n.subckt x a b\n.ends x" empty}
}

test lumped.missing_netlist_fails {
    expect_error {netlist */no.spice: not found} {lumped::write $cases/no.spice $scratch/out.spice}
}

# ------------------------------------------------------------------------------------------------ LIMITS

test lumped.limits_read {
    set read [lumped::limits $cases/limits.toml]
    expect {$read eq {decision_time {decision tdec_ps 650.0} cm_ratio {decision cm_ratio 2.0} energy {energy energy_fj 250.0}}} $read
}

test lumped.limits_of_the_kit {
    set read [lumped::limits signoff/sky130.limits.toml]
    expect {[dict get $read decision_time] eq {decision tdec_ps 700.0}} $read
    expect {[dict get $read cm_ratio] eq {decision cm_ratio 2.5}} $read
    expect {[dict get $read energy] eq {energy energy_fj 300.0}} $read
}

test lumped.missing_row_fails {
    write_file $scratch/no_row.toml [string map {{name = "cm_ratio"} {name = "ratio"}} [read_file $cases/limits.toml]]
    expect_error {*0 rows named cm_ratio, expected one} {lumped::limits $scratch/no_row.toml}
}

test lumped.other_figure_fails {
    write_file $scratch/figure.toml [string map {decision.tdec_ps decision.tdec_low_ps} [read_file $cases/limits.toml]]
    expect_error {*row decision_time does not take the figure decision.tdec_ps} {lumped::limits $scratch/figure.toml}
}

test lumped.garbled_max_fails {
    write_file $scratch/max.toml [string map {{max = 250} {max = 250fJ}} [read_file $cases/limits.toml]]
    expect_error {*row energy has no number as its max} {lumped::limits $scratch/max.toml}
}

test lumped.missing_specification_fails {
    expect_error {specification */none.toml: not found} {lumped::limits $cases/none.toml}
}

# ------------------------------------------------------------------------------------------------ VERDICT

test lumped.within_limits_pass {
    expect {[failing [runs $good_decision $good_decision $good_energy $good_energy]] == 0}
}

test lumped.at_each_max_passes {
    set decision {tdec_ps 700 cm_ratio 2.5 said {}}
    expect {[failing [runs $decision $decision {energy_fj 300} {energy_fj 300}]] == 0}
}

test lumped.decision_time_just_over_fails {
    expect {[failing [runs $good_decision {tdec_ps 700.01 cm_ratio 1.2} $good_energy $good_energy]] == 1}
}

test lumped.cm_ratio_just_over_fails {
    expect {[failing [runs {tdec_ps 600 cm_ratio 2.501} $good_decision $good_energy $good_energy]] == 1}
}

test lumped.energy_just_over_fails {
    expect {[failing [runs $good_decision $good_decision $good_energy {energy_fj 300.01}]] == 1}
}

test lumped.missing_figure_fails_with_the_deck_lines {
    set decision {cm_ratio 1.2 said {{decision: cell mid_negative gave no valid decision in cycle 0}}}
    set runs [runs $good_decision $decision $good_energy $good_energy]
    expect {[failing $runs] == 1}
    expect {[string match "*ss_cold*none*fails: decision: cell mid_negative gave no valid decision in cycle 0*" [text_of $runs]]} [text_of $runs]
}

test lumped.missing_figure_without_deck_lines_fails {
    set runs [runs $good_decision $good_decision {} $good_energy]
    expect {[failing $runs] == 1}
    expect {[string match "*fails: the bench printed no energy_fj*" [text_of $runs]]} [text_of $runs]
}

test lumped.garbled_figure_fails {
    expect_error {energy at tt: energy_fj '29O' is not a number} {failing [runs $good_decision $good_decision {energy_fj 29O} $good_energy]}
}

test lumped.no_runs_fail {
    global limits
    expect_error {no run of a held row's bench*} {lumped::report net.spice $limits {}}
}

test lumped.greatest_in_both_orders {
    set low {energy_fj 280}
    set high {energy_fj 295}
    expect {[string match "*energy*the greatest 295 at ss_cold*" [text_of [runs $good_decision $good_decision $low $high]]]}
    expect {[string match "*energy*the greatest 295 at tt*" [text_of [runs $good_decision $good_decision $high $low]]]}
}

test lumped.worst_skips_missing_values {
    expect {[lumped::worst {{tt ""} {ss_cold 3} {ff_hot 2}}] eq {ss_cold 3}}
    expect {[lumped::worst {{tt ""}}] eq ""}
}
