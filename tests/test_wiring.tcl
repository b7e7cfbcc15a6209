# Wiring model: node sums of an extracted netlist, the fit and the table reader

source sizer/wiring.tcl

set good design/sky130/attempts/first.sizes.tcl
set cases tests/cases/wiring
set scratch build/tests/wiring
set committed_table sizer/wiring/sky130.tsv
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "$value, expected $expected within $tolerance"
    }
}

# A copy of the committed table with one edit, as sky130.tsv in a folder of its own
proc edited_table {name from to} {
    global committed_table scratch
    set text [read_file $committed_table]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "$committed_table has no '$from' to change"
    }
    write_file $scratch/$name/sky130.tsv $changed
    return $scratch/$name
}

# Capacitance in fF from the table in folder
proc from_folder {folder sizes node} {
    set saved $wiring::folder
    set wiring::folder $folder
    try {
        return [expr {1e15 * [wiring::capacitance sky130 $sizes $node]}]
    } finally {
        set wiring::folder $saved
    }
}

set sizes [sizes::read $good]

# NODE SUMS
# NET: 1.0 + 2.5 fF to VSS and 0.5 fF to OTHER; the 0.25 fF between two pieces of NET joins no other net
test wiring.sum_over_pieces_and_coupling {
    set sums [wiring::capacitances $cases/two_pieces.spice]
    near [expr {1e15 * [dict get $sums NET]}] 4.0 1e-9
    near [expr {1e15 * [dict get $sums OTHER]}] 4.5 1e-9
    near [expr {1e15 * [dict get $sums VSS]}] 7.5 1e-9
}

test wiring.junctions_by_terminal {
    set junctions [wiring::junctions $cases/two_pieces.spice]
    expect {[dict get $junctions NET] eq {0.2 1.4}}
    expect {[dict get $junctions VSS] eq {0.3 1.6}}
}

test wiring.garbled_capacitor_fails {
    expect_error {*line 4 is not a capacitor*} {wiring::capacitances $cases/garbled.spice}
}

test wiring.capacitor_not_a_number_fails {
    write_file $scratch/letters.spice [string map {2.5e-15 2.5x} [read_file $cases/two_pieces.spice]]
    expect_error {*line 6 is not a capacitor*} {wiring::capacitances $scratch/letters.spice}
}

test wiring.negative_capacitor_fails {
    write_file $scratch/negative.spice [string map {4e-15 -1e-18} [read_file $cases/two_pieces.spice]]
    expect_error {*capacitor C4 is negative*} {wiring::capacitances $scratch/negative.spice}
}

test wiring.unknown_line_fails {
    write_file $scratch/inductor.spice [string map {"C4 OTHER" "L4 OTHER"} [read_file $cases/two_pieces.spice]]
    expect_error {*line 9 can't be read*} {wiring::capacitances $scratch/inductor.spice}
}

# Widths of 1 um against 1.009 and 1.011 um, on each side of the 1 % that the extraction check allows
test wiring.same_devices_within_one_percent {
    write_file $scratch/wider.spice [string map {w=1 w=1.009} [read_file $cases/two_pieces.spice]]
    wiring::same_devices $scratch/wider.spice $cases/two_pieces.spice
}

test wiring.devices_past_one_percent_fail {
    write_file $scratch/widest.spice [string map {w=1 w=1.011} [read_file $cases/two_pieces.spice]]
    expect_error {*holds 1.011 um of sky130_fd_pr__nfet_01v8, the schematic 1.0 um*} {
        wiring::same_devices $scratch/widest.spice $cases/two_pieces.spice
    }
}

test wiring.missing_netlist_fails {
    expect_error {*not found*} {wiring::capacitances $cases/no_such.spice}
}

# FEATURES BY HAND
# Committed cell, finger pitch L + 0.46 um: DP holds 6 input and 2 boost drains of 0.5 um, 2 latch NMOS sources of
# 1.0 um and one reset drain of 0.42 um; its row length is 16 fingers of 0.76, 2 of 0.61 and 1 of 0.61 um.
test wiring.features_of_dp_by_hand {
    set x [wiring::features $sizes DP]
    near [dict get $x strips] 6.42 1e-9
    expect {[dict get $x stubs] == 11}
    near [dict get $x length] 13.99 1e-9
}

# TAIL: 2 halves of 4 drains of 2 um, and 16 units in two rows with 18 source strips of 0.5 um
test wiring.features_of_tail_by_hand {
    set x [wiring::features $sizes TAIL]
    near [dict get $x strips] 25.0 1e-9
    expect {[dict get $x stubs] == 26}
    near [dict get $x length] [expr {16 * 0.61 + 32 * 0.76}] 1e-9
}

# CLK: 2 tail halves, 4 boost units and 4 resets, each with its gate bar
test wiring.features_of_clk_by_hand {
    set x [wiring::features $sizes CLK]
    near [dict get $x strips] 0.0 1e-9
    expect {[dict get $x stubs] == 10}
    near [dict get $x length] [expr {16 * 0.61 + 8 * 0.76 + 4 * 0.61}] 1e-9
}

test wiring.right_nodes_mirror_the_left {
    foreach {right left} {DN DP LN LP OUTN OUTP INN INP} {
        expect {[wiring::features $sizes $right] eq [wiring::features $sizes $left]}
    }
}

# READER
# The fit writes each variant's fitted figure as '# point VARIANT NODE measured fitted'
test wiring.committed_cell_gives_the_fitted_figures {
    set found 0
    foreach line [split [read_file $committed_table] \n] {
        if {![regexp {^# point first (\w+) (\S+) (\S+)$} $line -> node measured fitted]} continue
        near [expr {1e15 * [wiring::capacitance sky130 $sizes $node]}] $fitted 1e-3
        incr found
    }
    expect {$found == 10} "the table holds $found fitted figures of the committed cell, expected 10"
}

test wiring.table_first_line_names_make_wiring {
    set first [lindex [split [read_file $committed_table] \n] 0]
    expect {[string match "# make wiring wrote this table*design/sky130/attempts/first.sizes.tcl*" $first]}
    expect {[llength [regexp -all -inline {sizer/wiring/sky130/\w+\.sizes\.tcl} $first]] >= 6}
}

test wiring.unknown_node_fails {
    expect_error {*node VDD is not in the wiring model*} {wiring::capacitance sky130 $sizes VDD}
}

test wiring.garbled_table_fails {
    set folder [edited_table garbled "\nDP\t" "\nDP\tabc\t"]
    expect_error {*can't read the row*} {from_folder $folder $sizes DP}
}

test wiring.coefficient_not_a_number_fails {
    set row [lindex [regexp -inline -line {^TAIL\t.*$} [read_file $committed_table]] 0]
    set folder [edited_table letters $row [string map {. ,} $row]]
    expect_error {*coefficient * of TAIL is not a number*} {from_folder $folder $sizes TAIL}
}

test wiring.negative_coefficient_fails {
    set row [lindex [regexp -inline -line {^CLK\t.*$} [read_file $committed_table]] 0]
    set fields [split $row \t]
    set folder [edited_table negative $row [join [lreplace $fields 2 2 -0.00001] \t]]
    expect_error {*coefficient '-0.00001' of CLK*} {from_folder $folder $sizes CLK}
}

test wiring.cut_table_fails {
    set folder [edited_table cut "# end 10 rows" ""]
    expect_error {*no end line*} {from_folder $folder $sizes DP}
}

test wiring.table_without_a_row_fails {
    set row [lindex [regexp -inline -line {^LN\t.*\n} [read_file $committed_table]] 0]
    set folder [edited_table no_row $row ""]
    expect_error {*no row for LN*} {from_folder $folder $sizes DP}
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

# FIT
# y = 2 + 3 x
test wiring.fit_recovers_a_line {
    set rows {{1 0} {1 1} {1 2} {1 3} {1 4}}
    lassign [wiring::solve $rows {2 5 8 11 14}] constant slope
    near $constant 2.0 1e-9
    near $slope 3.0 1e-9
}

# A falling line would need a negative slope, so the slope goes to zero and the constant to the mean, in either order
test wiring.fit_keeps_coefficients_positive {
    foreach {rows values} {{{1 0} {1 1} {1 2} {1 3}} {4 3 2 1} {{1 3} {1 2} {1 1} {1 0}} {1 2 3 4}} {
        lassign [wiring::solve $rows $values] constant slope
        near $constant 2.5 1e-9
        near $slope 0.0 1e-12
    }
}

test wiring.fit_with_too_few_points_fails {
    expect_error {*3 points for 2 coefficients*} {wiring::solve {{1 0} {1 1} {1 2}} {1 2 3}}
}

# The worst residual is the largest in magnitude, of either sign and at either end
test wiring.worst_residual_either_sign {
    expect {[wiring::worst {0.2 -0.5 0.3}] == -0.5}
    expect {[wiring::worst {0.3 -0.5 0.2}] == -0.5}
    expect {[wiring::worst {-0.2 0.5 -0.3}] == 0.5}
    expect {[wiring::worst {-0.5 0.49}] == -0.5}
    expect {[wiring::worst {0.49 -0.5}] == -0.5}
}

test wiring.measured_file_cut_fails {
    write_file $scratch/cut.nodes.tsv [string map {"# end 10 rows" ""} [read_file $cases/held_aside.nodes.tsv]]
    expect_error {*no end line*} {wiring::measured $scratch/cut.nodes.tsv}
}

test wiring.measured_file_garbled_fails {
    write_file $scratch/garbled.nodes.tsv [string map {"\nTAIL\t" "\nTAIL\t-"} [read_file $cases/held_aside.nodes.tsv]]
    expect_error {*on TAIL is not a size*} {wiring::measured $scratch/garbled.nodes.tsv}
}

# EXTRACTION CONFIGURATION
test wiring.configuration_copies_the_cell {
    set text [wiring::configuration sky130 strongarm_boosted build/wiring/x/a.gds build/wiring/x/a.spice]
    expect {[string match {include = "signoff/sky130.limits.toml"*} $text]}
    expect {[string match {*layout = "build/wiring/x/a.gds"*} $text]}
    expect {[string match {*schematic = "build/wiring/x/a.spice"*} $text]}
    expect {[string match {*ports = "CLK INP INN OUTP OUTN VDD VSS"*} $text]}
    expect {[string match {*parasitics = "rc"*} $text]}
    expect {![string match {*bench*} $text]}
}

test wiring.configuration_of_unknown_cell_fails {
    expect_error {*no \[\[cell\]\] named strongarm_other*} {
        wiring::configuration sky130 strongarm_other a.gds a.spice
    }
}

# SECOND MEASUREMENT
# A variant outside the fit, drawn and extracted once; each node within 25 % of the table's prediction
set held [sizes::read $cases/held_aside.sizes.tcl]
set held_measured [wiring::measured $cases/held_aside.nodes.tsv]
foreach node $wiring::nodes {
    test wiring.held_aside_$node [string map [list NODE $node] {
        set predicted [expr {1e15 * [wiring::capacitance sky130 $held NODE]}]
        set measured [lindex [dict get $held_measured NODE] 0]
        set error [expr {100.0 * ($predicted - $measured) / $measured}]
        puts [format "  NODE: predicted %.2f fF, measured %.2f fF, error %+.1f %%" $predicted $measured $error]
        expect {abs($error) <= 25.0} "NODE misses by [format %+.1f $error] %"
    }]
}
