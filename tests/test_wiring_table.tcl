# Wiring model: the table reader, its refusals and the fitted range

set scratch build/tests/wiring_table
source tests/wiring_helpers.tcl

# READER
# The fit writes each variant's fitted node total as '# point VARIANT NODE measured fitted'
test wiring.committed_cell_gives_the_fitted_figures {
    set found 0
    foreach line [split [read_file $committed_table] \n] {
        if {![regexp {^# point first (\w+) (\S+) (\S+)$} $line -> node measured fitted]} continue
        near [expr {1e15 * [wiring::capacitance sky130 $sizes $node]}] $fitted 1e-3
        incr found
    }
    expect {$found == 10} "the table holds $found fitted figures of the committed cell, expected 10"
}

test wiring.couplings_name_each_pair_once_and_sum_to_the_nodes {
    set couplings [wiring::couplings sky130 $sizes]
    set pairs [lmap row $couplings {lrange $row 0 1}]
    expect {[llength [lsort -unique $pairs]] == [llength $pairs]}
    foreach row $couplings {
        lassign $row net partner farads
        expect {$net in $wiring::nodes && $partner in $wiring::partners && $net ne $partner}
        expect {[list $partner $net] ni $pairs}
        expect {$farads >= 0 && $farads < 20e-15}
    }
    foreach node $wiring::nodes {
        set sum 0.0
        foreach row $couplings {
            if {$node in [lrange $row 0 1]} { set sum [expr {$sum + [lindex $row 2]}] }
        }
        near $sum [wiring::capacitance sky130 $sizes $node] 1e-21
    }
}

test wiring.table_first_line_names_make_wiring {
    set first [lindex [split [read_file $committed_table] \n] 0]
    expect {[string match "# make wiring wrote this table*design/sky130/attempts/first.sizes.tcl*" $first]}
    expect {[llength [fitted_variants]] >= 20}
}

test wiring.unknown_node_fails {
    expect_error {*node VDD is not in the wiring model*} {wiring::capacitance sky130 $sizes VDD}
}

test wiring.garbled_table_fails {
    set folder [edited_table garbled "\nDP\t" "\nDP\tabc\t"]
    expect_error {*can't read the row*} {from_folder $folder $sizes DP}
}

test wiring.garbled_partner_row_fails {
    set row [table_line LP OUTP]
    set folder [edited_table partner $row [string map {"LP\tOUTP\t" "LP\tOUT\t"} $row]]
    expect_error {*can't read the row 'LP	OUT	*} {from_folder $folder $sizes LP}
}

test wiring.row_without_a_column_fails {
    set row [table_line LP OUTP]
    set folder [edited_table short $row [join [lrange [split $row \t] 0 end-1] \t]]
    expect_error {*can't read the row 'LP	OUTP	*} {from_folder $folder $sizes LP}
}

test wiring.basis_that_a_supply_row_has_not_fails {
    set row [table_line DP VSS]
    set folder [edited_table basis $row [string map {"DP\tVSS\tnet\t" "DP\tVSS\tpartner\t"} $row]]
    expect_error {*can't read the row 'DP	VSS	partner*} {from_folder $folder $sizes DP}
}

test wiring.slot_outside_the_basis_fails {
    set row [table_line DP VSS]
    set fields [split $row \t]
    set folder [edited_table slot $row [join [lreplace $fields 7 7 0.1] \t]]
    expect_error {*basis net of DP-VSS leaves strips of DP out, so its columns must be '-'*} {from_folder $folder $sizes DP}
}

test wiring.coefficient_not_a_number_fails {
    set row [table_line TAIL VSS]
    set folder [edited_table letters $row [string map {. ,} $row]]
    expect_error {*coefficient * of TAIL-VSS is not a number*} {from_folder $folder $sizes TAIL}
}

test wiring.negative_coefficient_fails {
    set row [table_line CLK VSS]
    set fields [split $row \t]
    set folder [edited_table negative $row [join [lreplace $fields 3 3 -0.00001] \t]]
    expect_error {*coefficient '-0.00001' of CLK-VSS*} {from_folder $folder $sizes CLK}
}

test wiring.range_not_least_to_greatest_fails {
    set row [table_line OUTP VSS]
    set fields [split $row \t]
    lassign [split [lindex $fields 12] :] least greatest
    set folder [edited_table range $row [join [lreplace $fields 12 12 $greatest:$least] \t]]
    expect_error "*range '$greatest:$least' of strips of OUTP* in OUTP-VSS is not least:greatest*" {
        from_folder $folder $sizes OUTP
    }
}

test wiring.pair_given_twice_fails {
    set row [table_line OUTP VSS]
    set text [read_file $committed_table]
    regexp {# end ([0-9]+) rows} $text -> count
    set folder [edited_table twice "$row\n" "$row\n$row\n"]
    write_file $folder/sky130.tsv [string map [list "# end $count rows" "# end [expr {$count + 1}] rows"] [read_file $folder/sky130.tsv]]
    expect_error {*the pair OUTP-VSS is given twice*} {from_folder $folder $sizes OUTP}
}

test wiring.cut_table_fails {
    regexp {# end [0-9]+ rows} [read_file $committed_table] end
    set folder [edited_table cut $end ""]
    expect_error {*no end line*} {from_folder $folder $sizes DP}
}

test wiring.table_short_of_its_end_line_fails {
    set row [table_line LN OUTN]
    set folder [edited_table short_rows "$row\n" ""]
    expect_error {*rows against an end line of*} {from_folder $folder $sizes DP}
}

# A row left out with the end line mended, and a dropped pair's line left out
test wiring.table_without_a_row_fails {
    set row [table_line LN OUTN]
    regexp {# end ([0-9]+) rows} [read_file $committed_table] -> count
    set folder [edited_table no_row "$row\n" ""]
    write_file $folder/sky130.tsv [string map [list "# end $count rows" "# end [expr {$count - 1}] rows"] [read_file $folder/sky130.tsv]]
    expect_error {*no row for LN-OUTN, and it is not listed as dropped*} {from_folder $folder $sizes DP}
    set line [lindex [regexp -inline -line {^# dropped LP TAIL .*$} [read_file $committed_table]] 0]
    expect {$line ne ""} "the committed table drops no LP-TAIL"
    set folder [edited_table no_dropped "$line\n" ""]
    expect_error {*no row for LP-TAIL, and it is not listed as dropped*} {from_folder $folder $sizes DP}
}

test wiring.table_of_other_features_fails {
    set folder [edited_table features "# features strips stubs length" "# features strips length"]
    expect_error {*features strips length, expected strips stubs length*} {from_folder $folder $sizes DP}
}

test wiring.table_of_another_kit_fails {
    set folder [edited_table kit "# kit sky130" "# kit sg13g2"]
    expect_error {*written for kit sg13g2*} {from_folder $folder $sizes DP}
}

test wiring.missing_table_fails {
    file mkdir $scratch/empty
    expect_error {*has no wiring table*make wiring*} {from_folder $scratch/empty $sizes DP}
}

test wiring.kit_without_a_table_fails {
    expect_error {*kit sg13g2 has no wiring table*} {wiring::capacitance sg13g2 $sizes DP}
}

test wiring.nokit_fails {
    expect_error {*kit nokit has no rule file*} {wiring::capacitance nokit $sizes DP}
}

# FITTED RANGE
# The fitted variant with the longest DP row, and the same with its input and boost L 5 nm longer: DP-DN, the
# first row, takes the length of DP, which grows by the 16 input and boost fingers times 5 nm
test wiring.point_past_the_greatest_fails {
    set longest ""
    foreach path [fitted_variants] {
        set length [dict get [wiring::features [sizes::read $path] DP] length]
        if {$longest eq "" || $length > [lindex $longest 1]} { set longest [list $path $length] }
    }
    lassign $longest path length
    set inside [sizes::read $path]
    wiring::couplings sky130 $inside
    set l [dict get $inside devices input l]
    set past [changed_sizes past_input $path [list input l [expr {$l + 0.005}] boost l [expr {$l + 0.005}]]]
    set value [dict get [wiring::features $past DP] length]
    expect {$value > $length + 0.005}
    expect_error "*wiring of DP-DN: length of DP is [format %.4f $value] um, outside the fitted range * to [format %.4f $length] um*" {
        wiring::couplings sky130 $past
    }
    expect_error "*outside the fitted range*" {wiring::capacitance sky130 $past DP}
}

# The least variant's tail 5 nm narrower: its four tail drains take DP-TAIL, the first row on them, under its least
test wiring.point_past_the_least_fails {
    set path sizer/wiring/sky130/small.sizes.tcl
    wiring::couplings sky130 [sizes::read $path]
    set past [changed_sizes narrow_tail $path {tail w 0.995}]
    expect_error "*wiring of DP-TAIL: strips of TAIL on devices without a terminal on DP is 3.9800 um, outside the fitted range 4.0000 to * um*" {
        wiring::couplings sky130 $past
    }
}

# Past by 0.0004 um, inside the tolerance of 0.001
test wiring.point_within_the_tolerance_reads {
    set past [changed_sizes tolerated_tail sizer/wiring/sky130/small.sizes.tcl {tail w 0.9999}]
    expect {$wiring::tolerance == 0.001}
    wiring::couplings sky130 $past
}

