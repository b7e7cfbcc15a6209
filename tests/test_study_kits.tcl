# Offset study by kit: the limits read from each kit's file, the records judged on the schematic, the plot scaled
# to the kit, the sections of the note and the borrowed wiring

source sizer/study.tcl

set cases tests/cases/study
# An SG13G2 result with the written sizes, enough for the checks that come before the scan
set sg13g2_result [dict create kit sg13g2 sizes [sizes::read design/sg13g2/strongarm_boosted.sizes.tcl]]

proc point {name offset energy time} {
    return [dict create label $name offset $offset energy $energy time $time]
}

# LIMITS BY KIT
# A record at each binding limit, from the kit's locked limits file
proc record_at {limits} {
    set figures {}
    foreach row {decision_time cm_ratio energy leakage offset_sigma} {
        foreach corner {tt ss_cold ss_hot ff_hot} {
            dict set figures $row $corner [dict get $limits $row]
        }
    }
    return [dict create name written figures $figures]
}

test study.limits_read_by_kit {
    set sky130 [engine::limits signoff/sky130.limits.toml]
    set sg13g2 [engine::limits signoff/sg13g2.limits.toml]
    expect {[dict get $sky130 decision_time] == 700 && [dict get $sky130 energy] == 300} "sky130 $sky130"
    expect {[dict get $sg13g2 decision_time] == 500 && [dict get $sg13g2 energy] == 150} "sg13g2 $sg13g2"
    expect {[dict get $sky130 offset_sigma] == 6 && [dict get $sg13g2 offset_sigma] == 6}
}

test study.front_holds_each_kit_time_limit {
    foreach kit {sky130 sg13g2} {
        set limit [dict get [engine::limits signoff/$kit.limits.toml] decision_time]
        set points [list [point at 20 300 $limit] [point past 5 250 [expr {$limit + 0.1}]]]
        set front [lmap point [study::front $points energy $limit] {dict get $point label}]
        expect {$front eq {at}} "$kit front $front"
    }
}

test study.verdict_just_past_each_limit {
    set steps {decision_time 0.1 cm_ratio 0.001 energy 0.1 leakage 0.1 offset_sigma 0.01}
    foreach kit {sky130 sg13g2} {
        set limits [engine::limits signoff/$kit.limits.toml]
        set verdict [study::verdict [record_at $limits] $limits]
        expect {[llength [dict get $verdict met]] == 5 && ![llength [dict get $verdict missed]]} "$kit at its limits: $verdict"
        dict for {row step} $steps {
            set record [record_at $limits]
            set corner [expr {$row eq "offset_sigma" ? "tt" : "ss_hot"}]
            dict set record figures $row $corner [expr {[dict get $limits $row] + $step}]
            set missed [dict get [study::verdict $record $limits] missed]
            expect {[llength $missed] == 1 && [lindex $missed 0 0] eq $row} "$kit, $row just past: $missed"
        }
    }
}

test study.verdict_names_the_worst_corner_in_both_orders {
    set limits [engine::limits signoff/sg13g2.limits.toml]
    foreach order {{tt 510 ss_cold 580 ss_hot 520 ff_hot 300} {ff_hot 300 ss_hot 520 ss_cold 580 tt 510}} {
        set record [record_at $limits]
        dict set record figures decision_time $order
        set missed [lindex [dict get [study::verdict $record $limits] missed] 0]
        expect {$missed eq {decision_time ss_cold 580 500}} "missed $missed"
    }
}

# The stretch row of offset at ss_cold is recorded as offset_sigma there, but the locked row samples at tt alone
test study.verdict_holds_offset_at_tt {
    set limits [engine::limits signoff/sg13g2.limits.toml]
    set record [record_at $limits]
    dict set record figures offset_sigma ss_cold 53.4
    expect {"offset_sigma" in [dict get [study::verdict $record $limits] met]}
    dict set record figures offset_sigma tt 6.01
    expect {[dict get [study::verdict $record $limits] missed] eq {{offset_sigma tt 6.01 6}}}
}

test study.worst_corner_in_both_orders {
    expect {[study::worst_corner {ss_hot 511 ss_cold 580}] eq {ss_cold 580}}
    expect {[study::worst_corner {ss_cold 580 ss_hot 511}] eq {ss_cold 580}}
    expect_error {no figures to pick a worst corner from} {study::worst_corner {}}
}

test study.sentence_list {
    expect {[study::sentence_list {a}] eq "a" && [study::sentence_list {a b}] eq "a and b"}
    expect {[study::sentence_list {a b c}] eq "a, b and c" && [study::sentence_list {}] eq ""}
}

test study.verdict_without_a_row_fails {
    set limits [engine::limits signoff/sg13g2.limits.toml]
    set record [record_at $limits]
    dict unset record figures cm_ratio ff_hot
    expect_error {attempt written has no figure of cm_ratio at ff_hot} {study::verdict $record $limits}
    expect_error {no limit of row energy} {study::verdict [record_at $limits] [dict remove $limits energy]}
}

test study.section_missing_or_garbled_limits_fail {
    expect_error {limits file * not found} {
        study::section $sg13g2_result $cases/schematic/*.record build/tests/study/out.svg build/tests/study \
            $cases/no_such.limits.toml
    }
    expect_error {*can't read the spec line*} {
        study::section $sg13g2_result $cases/schematic/*.record build/tests/study/out.svg build/tests/study \
            tests/cases/engine/garbled.limits.toml
    }
}

test study.section_refuses_layout_records_of_a_kit_without_layout {
    expect_error {attempt first of kit sg13g2 was judged on the layout, where the kit's attempts are judged on the schematic} {
        study::section $sg13g2_result $cases/layout/*.record build/tests/study/out.svg build/tests/study
    }
}

test study.section_needs_the_written_record {
    expect_error {no attempt record named written*} {
        study::section $sg13g2_result $cases/schematic/*.record build/tests/study/out.svg build/tests/study
    }
}

# SG13G2 RECORDS
test study.record_netlist_read {
    expect {[dict get [study::record $cases/schematic.record] netlist] eq "schematic"}
    expect {[dict get [study::record $cases/good.record] netlist] eq "layout"} "a record with no netlist is of the layout"
}

test study.record_garbled_netlist_fails {
    expect_error {*can't read the netlist 'netlist drawn'*} {study::record $cases/garbled_netlist.record}
}

# tests/cases/study/values_schematic.csv holds the rows of a signoff run of the SG13G2 written design
test study.record_written_from_schematic_values {
    set output build/tests/study/schematic.record
    file mkdir [file dirname $output]
    set record [study::write_record $output design/sg13g2/strongarm_boosted.sizes.tcl $cases/values_schematic.csv \
        0000000 {signoff run signoff/sg13g2.toml} {a test}]
    expect {[dict get $record netlist] eq "schematic"}
    expect {[dict get $record figures decision_time ss_cold] == 473.176}
    expect {[dict get $record figures offset_sigma tt] == 26.621423933080422}
}

test study.values_missing_file_fails {
    expect_error {no values file *} {
        study::write_record build/tests/study/none.record design/sg13g2/strongarm_boosted.sizes.tcl \
            $cases/no_such.csv 0000000 {signoff run signoff/sg13g2.toml} {a test}
    }
}

test study.values_garbled_fail {
    foreach {file pattern} {
        values_garbled.csv {*can't read the line 'decision_time,ss_cold'}
        values_no_value.csv {*row energy at ff_hot has no value}
        values_netlist.csv {*row decision_time at tt is judged on an unknown netlist drawn}
        values_twice.csv {*row decision_time at ss_cold is given twice}
        values_mixed.csv {*row energy at tt is judged on the layout netlist, the rows before it on the schematic one}
        values_no_energy.csv {no figure of row energy at ff_hot*}
    } {
        expect_error $pattern {
            study::write_record build/tests/study/garbled.record design/sg13g2/strongarm_boosted.sizes.tcl \
                $cases/$file 0000000 {signoff run signoff/sg13g2.toml} {a test}
        }
    }
}

# The stretch row of offset at ss_cold alone may have no value
test study.record_written_with_an_unmeasured_stretch_figure {
    set output build/tests/study/unmeasured.record
    file mkdir [file dirname $output]
    set record [study::write_record $output design/sg13g2/strongarm_boosted.sizes.tcl $cases/values_no_offset.csv \
        0000000 {signoff run signoff/sg13g2.toml} {a test}]
    expect {[dict get $record unmeasured] eq {{offset_sigma ss_cold}}} "unmeasured [dict get $record unmeasured]"
    expect {![dict exists $record figures offset_sigma ss_cold]}
    set table [study::attempt_table [list $record]]
    expect {[string match "*| 26.6 | 2.67 | not measured |*" $table]} "table $table"
}

test study.record_unmeasured_read_or_refused {
    expect {[dict get [study::record $cases/unmeasured.record] unmeasured] eq {{offset_sigma ss_cold}}}
    expect_error {*figure offset_sigma at ss_cold is given and unmeasured} {study::record $cases/unmeasured_given.record}
    write_file build/tests/study/garbled_unmeasured.record \
        "[read_file $cases/schematic.record]\nunmeasured offset_sigma\n"
    expect_error {*can't read the unmeasured figure 'unmeasured offset_sigma'} {
        study::record build/tests/study/garbled_unmeasured.record
    }
}

# PLOT SCALED TO THE KIT
test study.axis_holds_the_values_in_both_orders {
    foreach values {{112 187 150} {187 150 112}} {
        set axis [study::axis $values 6]
        expect {[dict get $axis low] == 100 && [dict get $axis high] == 200} "axis $axis"
        expect {[dict get $axis ticks] eq {100 120 140 160 180 200}} "ticks [dict get $axis ticks]"
    }
    set axis [study::axis {0 6 25.5} 8]
    expect {[dict get $axis high] == 30 && [lindex [dict get $axis ticks] 1] == 5} "offset axis $axis"
    set axis [study::axis {462 700} 6]
    expect {[dict get $axis high] > 700} "a limit at the end of the values lies on the frame: $axis"
    set axis [study::axis {5} 6]
    expect {[dict get $axis high] > [dict get $axis low]} "one value $axis"
}

test study.axis_empty_or_garbled_fails {
    expect_error {no values to scale an axis to} {study::axis {} 6}
    expect_error {axis value 'lots' is not a number} {study::axis {1 lots} 6}
}

# No SG13G2 design holds 500 ps by prediction, yet the panel still shows the limit
test study.panels_hold_each_kit_limits {
    foreach kit {sky130 sg13g2} {
        set limits [engine::limits signoff/$kit.limits.toml]
        set points [list [point a 30 120 790] [point b 25 140 620]]
        set attempts [list [dict create name first offset 28.6 energy 110 time 480]]
        set panels [study::panels $points [dict create energy $points time $points] $attempts $limits]
        foreach panel $panels {row least greatest} {energy 110 140 decision_time 480 790} {
            set limit [dict get $limits $row]
            expect {[dict get $panel x_limit] == $limit} "$kit $row limit"
            expect {[dict get $panel x_low] <= min($limit, $least) && [dict get $panel x_high] >= max($limit, $greatest)} \
                "$kit $row panel from [dict get $panel x_low] to [dict get $panel x_high]"
            expect {[dict get $panel y_limit] == 6 && [dict get $panel y_high] >= 30}
        }
        set svg [study::svg $panels $attempts]
        expect {[regexp -all {<text [^>]*>first</text>} $svg] == 2} "$kit: each panel names the attempt"
    }
}

test study.fastest_in_both_orders {
    set points [list [point a 20 300 582] [point b 15 400 866]]
    expect {[study::fastest $points] == 582 && [study::fastest [lreverse $points]] == 582}
    expect_error {no scanned design} {study::fastest {}}
}

# WRITE
test study.result_missing_or_garbled_fails {
    expect_error {no engine result *} {study::result build/tests/study/no_such.result}
    write_file build/tests/study/garbled.result "kit sg13g2 sizes"
    expect_error {engine result * not a result of the sizing engine} {study::result build/tests/study/garbled.result}
}

test study.write_two_sections_of_one_kit_fail {
    write_file build/tests/study/fake.result [list kit sg13g2 sizes {}]
    set result build/tests/study/fake.result
    expect_error {two sections of kit sg13g2} {
        study::write $cases/both.template.md build/tests/study/out.md 0000000 build/tests/study \
            [list $result $cases/schematic/*.record build/tests/study/out.svg $result $cases/schematic/*.record \
                build/tests/study/out.svg]
    }
}

test study.write_template_without_the_kit_fails {
    write_file build/tests/study/fake.result [list kit sg13g2 sizes {}]
    expect_error {template * has no section of kit sg13g2 (@SG13G2_ATTEMPTS@)} {
        study::write $cases/sky130_only.template.md build/tests/study/out.md 0000000 build/tests/study \
            [list build/tests/study/fake.result $cases/schematic/*.record build/tests/study/out.svg]
    }
}

test study.fill_leaves_no_placeholder {
    expect {[study::fill "a @X@ b" {X 1}] eq "a 1 b"}
    expect_error {the template's @Y@ is not filled} {study::fill "a @X@ b @Y@" {X 1}}
}

# BORROWED WIRING
test study.borrowed_node_table {
    set table [study::borrowed_node_table $sg13g2_result]
    expect {[string match "*SKY130 table on its written cell*scaled by 0.9163*" $table]} "heading of $table"
    set rows [lrange [split $table \n] 2 end]
    expect {[llength $rows] == 6} "rows $rows"
    foreach row $rows {
        lassign [lmap cell [split [string trim $row |] |] {string trim $cell}] node lent borrowed
        # Both columns are rounded to 0.01 fF
        expect {$lent > 0 && abs($borrowed - 0.9163 * $lent) <= 0.005 + 0.9163 * 0.005 + 1e-9} "$node: $lent and $borrowed"
    }
    set sky130 [dict create kit sky130 sizes [sizes::read design/sky130/strongarm_boosted.sizes.tcl]]
    expect_error {kit sky130 borrows no wiring} {study::borrowed_node_table $sky130}
}

# PREDICTIONS OF THE ATTEMPTS
test study.predicted_table_of_the_attempts {
    set records [list [study::record design/sg13g2/attempts/wide_latch.record]]
    set table [study::predicted_table $records]
    set cells [lmap cell [split [string trim [lindex [split $table \n] 2] |] |] {string trim $cell}]
    expect {[lindex $cells 0] eq "wide_latch" && [lindex $cells 1] == 17.4 && [lindex $cells 3] == 142} "row $cells"
    expect {[string is double -strict [lindex $cells 2]] && [string is double -strict [lindex $cells 6]]} "row $cells"
}

test study.predicted_table_says_a_refusal {
    set record [study::record $cases/schematic.record]
    dict set record sizes tests/cases/study/input_off.sizes.tcl
    dict set record figures decision_time {tt 300 ss_hot 420}
    set table [study::predicted_table [list $record]]
    expect {[regexp {\| refused by a model: input devices are off at VCM [^|]+ \| 120 \| refused \| 420 \| refused \|} $table]} \
        "table $table"
}
