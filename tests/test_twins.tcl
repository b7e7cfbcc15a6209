# Twin copies of the extracted cell: the matching of twin nets, the pieces moved, the limits and pending rows read,
# and the verdict

source sizer/twins.tcl

set scratch build/tests/twins
set cases tests/cases/twins
file delete -force $scratch
file mkdir $scratch

# HELPERS
set limits {decision_time {decision tdec_ps 700.0} cm_ratio {decision cm_ratio 2.5} energy {energy energy_fj 300.0}}
set mirrored [read_file $cases/mirrored.spice]

# Runs of both benches at two corners on both copies, the leading copy's figures given and the following copy's
# equal to them unless given
proc runs {tt_decision ss_cold_decision tt_energy ss_cold_energy {following {}}} {
    set result {}
    foreach {bench corner figures} [list decision tt $tt_decision decision ss_cold $ss_cold_decision \
            energy tt $tt_energy energy ss_cold $ss_cold_energy] {
        lappend result [list $bench $corner leading $figures]
        set other [expr {[dict exists $following $bench,$corner] ? [dict get $following $bench,$corner] : $figures}]
        lappend result [list $bench $corner following $other]
    }
    return $result
}

proc verdict {runs {open_rows {}}} {
    global limits
    return [twins::report $limits $runs $open_rows {}]
}

set good_decision {tdec_ps 600 cm_ratio 1.2 said {}}
set good_energy {energy_fj 290 said {}}

# Capacitor lines of a copy's text, by name
proc capacitor {text name} {
    if {![regexp -line "^$name \[^\\n\]*\$" $text line]} {
        error "no capacitor $name in the copy"
    }
    return $line
}

# ------------------------------------------------------------------------------------------------ MATCHING

test twins.mirrored_nodes_matched {
    set map [twins::match [twins::parse $mirrored mirrored] lp ln]
    expect {[dict get $map lp] eq "ln"} $map
    expect {[dict get $map lp__a_1_1t2] eq "ln__a_2_2t2"} $map
    expect {[dict get $map lp__a_1_1t3] eq "ln__a_2_2t3"} $map
    expect {[dict get $map lp__a_1_1n1] eq "ln__a_2_2n1"} $map
    expect {[dict size $map] == 5} $map
}

test twins.resistor_within_tolerance_matches {
    set text [string map {{Rw7 ln__a_2_2n1 ln__a_2_2t2 200} {Rw7 ln__a_2_2n1 ln__a_2_2t2 200.19}} $mirrored]
    set map [twins::match [twins::parse $text near] lp ln]
    expect {[dict get $map lp__a_1_1t2] eq "ln__a_2_2t2"} $map
}

test twins.resistor_just_past_tolerance_fails {
    set text [string map {{Rw7 ln__a_2_2n1 ln__a_2_2t2 200} {Rw7 ln__a_2_2n1 ln__a_2_2t2 200.21}} $mirrored]
    expect_error {lp and ln: their resistor networks do not correspond} {twins::match [twins::parse $text far] lp ln}
}

test twins.other_count_of_resistors_fails {
    set text [string map {{Rw7 } {Rw8 ln__a_2_2n1 ln__a_2_2t2 1000
Rw7 }} $mirrored]
    expect_error {lp and ln: 5 and 5 nodes, 4 and 5 resistors} {twins::match [twins::parse $text more] lp ln}
}

test twins.device_of_another_size_fails {
    set text [string map {{OUTN ln__a_2_2t2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.8 as=0.17 ps=1.8 w=0.6}
        {OUTN ln__a_2_2t2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.8 as=0.17 ps=1.8 w=0.7}} $mirrored]
    expect_error {lp and ln: their resistor networks do not correspond} {twins::match [twins::parse $text wide] lp ln}
}

# ------------------------------------------------------------------------------------------------ COPIES

test twins.leading_copy_moves_the_second_net {
    lassign [twins::copies $mirrored mirrored] leading following notes
    expect {[capacitor $leading Cw2] eq "Cw2 ln__a_2_2t2 VSS 1e-15"} [capacitor $leading Cw2]
    expect {[capacitor $leading Cw4] eq "Cw4 lp__a_1_1t2 ln__a_2_2t2 1e-16"} [capacitor $leading Cw4]
    expect {[capacitor $leading Cw0] eq "Cw0 lp__a_1_1t2 VSS 1e-15"} [capacitor $leading Cw0]
    expect {[capacitor $leading Cw3] eq "Cw3 ln OUTN 2e-16"} [capacitor $leading Cw3]
}

test twins.following_copy_moves_the_first_net {
    lassign [twins::copies $mirrored mirrored] leading following notes
    expect {[capacitor $following Cw0] eq "Cw0 lp__a_1_1t3 VSS 1e-15"} [capacitor $following Cw0]
    expect {[capacitor $following Cw4] eq "Cw4 lp__a_1_1t3 ln__a_2_2t3 1e-16"} [capacitor $following Cw4]
    expect {[capacitor $following Cw2] eq "Cw2 ln__a_2_2t3 VSS 1e-15"} [capacitor $following Cw2]
}

test twins.copies_keep_every_resistor_and_device {
    lassign [twins::copies $mirrored mirrored] leading following notes
    foreach copy [list $leading $following] {
        expect {[regexp -line {^Rw6 ln__a_2_2n1 ln__a_2_2t3 300$} $copy]} $copy
        expect {[regexp -line {^X4 VDD lp__a_1_1t3 OUTP VDD } $copy]} $copy
        expect {[llength [regexp -all -inline -line {^[RX]} $copy]] == 14} $copy
    }
}

test twins.copies_keep_every_capacitance {
    lassign [twins::copies $mirrored mirrored] leading following notes
    set values {}
    foreach text [list $mirrored $leading $following] {
        lappend values [lsort -real [lmap {-> value} [regexp -all -inline -line {^Cw\d+ \S+ \S+ (\S+)$} $text] {set value}]]
    }
    expect {[lindex $values 0] eq [lindex $values 1] && [lindex $values 0] eq [lindex $values 2]} $values
    expect {[llength [lindex $values 0]] == 5} $values
}

test twins.notes_name_each_pair {
    lassign [twins::copies $mirrored mirrored] leading following notes
    expect {[lindex $notes 0] eq "lp and ln: 1 of their pieces sit on nodes that do not mirror each other"} $notes
    expect {[lindex $notes 1] eq "dp and dn: 0 of their pieces sit on nodes that do not mirror each other"} $notes
}

test twins.unmatched_pair_stays_as_extracted {
    set text [string map {{Rw7 ln__a_2_2n1 ln__a_2_2t2 200} {Rw7 ln__a_2_2n1 ln__a_2_2t2 250}} $mirrored]
    lassign [twins::copies $text unequal] leading following notes
    expect {[capacitor $leading Cw2] eq "Cw2 ln__a_2_2t3 VSS 1e-15"} [capacitor $leading Cw2]
    expect {[capacitor $following Cw0] eq "Cw0 lp__a_1_1t2 VSS 1e-15"} [capacitor $following Cw0]
    expect {[lindex $notes 0] eq "lp and ln: their resistor networks do not correspond, so their pieces stay where the extraction put them"} $notes
}

test twins.unequal_count_of_pieces_fails {
    set text "$mirrored\nCw5 lp__a_1_1t1 VSS 1e-17"
    expect_error {lp and ln: 3 and 2 nodes carry capacitance} {twins::copies $text pieces}
}

test twins.garbled_element_fails {
    set text [string map {{Rw1 lp lp__a_1_1n1 50} {Rw1 lp lp__a_1_1n1}} $mirrored]
    expect_error {netlist garbled line 11: 'Rw1 lp lp__a_1_1n1' is not NAME NODE NODE VALUE} {twins::parse $text garbled}
}

test twins.unknown_element_fails {
    expect_error {*'L1 dp dn 1n' is no element*} {twins::parse "$mirrored\nL1 dp dn 1n" unknown}
}

test twins.piece_without_net_fails {
    set text [string map {{Rw0 lp lp__a_1_1t1} {Rw0 lp __a_1_1t1}} $mirrored]
    expect_error {*node '__a_1_1t1' names no net*} {twins::parse $text nameless}
}

test twins.netlist_without_device_fails {
    expect_error {netlist empty holds no device} {twins::parse "* nothing\n.subckt x a b\n.ends x" empty}
}

test twins.missing_netlist_fails {
    expect_error {netlist */no.spice: not found} {twins::write $cases/no.spice $scratch}
}

# ------------------------------------------------------------------------------------------------ LIMITS

test twins.limits_read {
    set read [twins::limits $cases/limits.toml]
    expect {$read eq {decision_time {decision tdec_ps 650.0} cm_ratio {decision cm_ratio 2.0} energy {energy energy_fj 250.0}}} $read
}

test twins.limits_of_the_kit {
    set read [twins::limits signoff/sky130.limits.toml]
    expect {[dict get $read decision_time] eq {decision tdec_ps 700.0}} $read
    expect {[dict get $read cm_ratio] eq {decision cm_ratio 2.5}} $read
    expect {[dict get $read energy] eq {energy energy_fj 300.0}} $read
}

test twins.missing_row_fails {
    write_file $scratch/no_row.toml [string map {{name = "cm_ratio"} {name = "ratio"}} [read_file $cases/limits.toml]]
    expect_error {*0 rows named cm_ratio, expected one} {twins::limits $scratch/no_row.toml}
}

test twins.other_figure_fails {
    write_file $scratch/figure.toml [string map {decision.tdec_ps decision.tdec_low_ps} [read_file $cases/limits.toml]]
    expect_error {*row decision_time does not take the figure decision.tdec_ps} {twins::limits $scratch/figure.toml}
}

test twins.garbled_max_fails {
    write_file $scratch/max.toml [string map {{max = 250} {max = 250fJ}} [read_file $cases/limits.toml]]
    expect_error {*row energy has no number as its max} {twins::limits $scratch/max.toml}
}

test twins.missing_specification_fails {
    expect_error {specification */none.toml: not found} {twins::limits $cases/none.toml}
}

# ------------------------------------------------------------------------------------------------ OPEN ROWS

test twins.open_rows_of_the_kit {
    write_file $scratch/pending "# open\nsky130:spec:energy   missed: 304 fJ\nsg13g2:spec:cm_ratio  not drawn\nsky130:faults:x  misses: y\n"
    set rows [twins::open_rows $scratch/pending]
    expect {[dict keys $rows] eq {energy}} $rows
    expect {[dict get $rows energy] eq "missed: 304 fJ"} $rows
}

test twins.pending_row_without_reason_fails {
    write_file $scratch/bare "sky130:spec:energy\n"
    expect_error {pending list */bare line 1: 'sky130:spec:energy' is not KEY REASON} {twins::open_rows $scratch/bare}
}

test twins.missing_pending_list_fails {
    expect_error {pending list */none: not found} {twins::open_rows $cases/none}
}

# ------------------------------------------------------------------------------------------------ VERDICT

test twins.within_limits_pass {
    expect {[lindex [verdict [runs $good_decision $good_decision $good_energy $good_energy]] 0] == 0}
}

test twins.at_each_max_passes {
    set decision {tdec_ps 700 cm_ratio 2.5 said {}}
    expect {[lindex [verdict [runs $decision $decision {energy_fj 300} {energy_fj 300}]] 0] == 0}
}

test twins.decision_time_just_over_fails {
    expect {[lindex [verdict [runs $good_decision {tdec_ps 700.01 cm_ratio 1.2} $good_energy $good_energy]] 0] == 1}
}

test twins.cm_ratio_just_over_fails {
    expect {[lindex [verdict [runs {tdec_ps 600 cm_ratio 2.501} $good_decision $good_energy $good_energy]] 0] == 1}
}

test twins.energy_just_over_in_the_following_copy_fails {
    set runs [runs $good_decision $good_decision $good_energy $good_energy {energy,ss_cold {energy_fj 300.01}}]
    lassign [verdict $runs] failing open text
    expect {$failing == 1} $text
    expect {[regexp -line {^energy +ss_cold +290 +300.01 +300.01 +300  over 300$} $text]} $text
}

test twins.worse_copy_in_both_orders {
    set first [runs $good_decision $good_decision $good_energy {energy_fj 280} {energy,ss_cold {energy_fj 295}}]
    set second [runs $good_decision $good_decision $good_energy {energy_fj 295} {energy,ss_cold {energy_fj 280}}]
    foreach runs [list $first $second] {
        set text [lindex [verdict $runs] 2]
        expect {[regexp -line {^energy +ss_cold +\d+ +\d+ +295 } $text]} $text
    }
}

test twins.missing_figure_in_one_copy_fails_with_the_deck_lines {
    set decision {cm_ratio 1.2 said {{decision: cell mid_negative gave no valid decision in cycle 0}}}
    set runs [runs $good_decision $good_decision $good_energy $good_energy [list decision,ss_cold $decision]]
    lassign [verdict $runs] failing open text
    expect {$failing == 1} $text
    expect {[string match "*ss_cold*none*fails: following: decision: cell mid_negative gave no valid decision in cycle 0*" $text]} $text
}

test twins.missing_figure_without_deck_lines_fails {
    lassign [verdict [runs $good_decision $good_decision {} $good_energy]] failing open text
    expect {$failing == 1} $text
    expect {[string match "*fails: leading: the bench printed no energy_fj; following: the bench printed no energy_fj*" $text]} $text
}

test twins.open_row_miss_counted_apart {
    set runs [runs $good_decision $good_decision $good_energy {energy_fj 304}]
    lassign [verdict $runs {energy {missed: 304 fJ}}] failing open text
    expect {$failing == 0 && $open == 1} $text
    expect {[string match "*open in signoff/pending, over 300*" $text]} $text
}

test twins.open_row_does_not_cover_another {
    set runs [runs $good_decision {tdec_ps 600 cm_ratio 2.6} $good_energy $good_energy]
    expect {[lindex [verdict $runs {energy {missed: 304 fJ}}] 0] == 1}
}

test twins.garbled_figure_fails {
    expect_error {energy at tt on the leading copy: energy_fj '29O' is not a number} {verdict [runs $good_decision $good_decision {energy_fj 29O} $good_energy]}
}

test twins.run_of_no_copy_fails {
    set runs [list {*}[runs $good_decision $good_decision $good_energy $good_energy] [list energy tt mirror {energy_fj 1}]]
    expect_error {run of energy at tt is of no copy: 'mirror'} {verdict $runs}
}

test twins.missing_copy_fails {
    set runs [lrange [runs $good_decision $good_decision $good_energy $good_energy] 0 end-1]
    expect_error {energy at ss_cold: no run of the following copy} {verdict $runs}
}

test twins.no_runs_fail {
    expect_error {no run of a held row's bench*} {verdict {}}
}

test twins.greatest_in_both_orders {
    set low {energy_fj 280}
    set high {energy_fj 295}
    expect {[string match "*energy*the greatest 295 at ss_cold*" [lindex [verdict [runs $good_decision $good_decision $low $high]] 2]]}
    expect {[string match "*energy*the greatest 295 at tt*" [lindex [verdict [runs $good_decision $good_decision $high $low]] 2]]}
}

test twins.worst_skips_missing_values {
    expect {[twins::worst {{tt ""} {ss_cold 3} {ff_hot 2}}] eq {ss_cold 3}}
    expect {[twins::worst {{tt ""}}] eq ""}
}
