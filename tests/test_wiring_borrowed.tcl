# Borrowed wiring of SG13G2: the SKY130 table on the committed SKY130 cell, scaled by metal capacitance per length

set scratch build/tests/wiring_borrowed
source tests/wiring_helpers.tcl

set borrower [sizes::read design/sg13g2/attempts/first.sizes.tcl]
set lender [sizes::read design/sky130/strongarm_boosted.sizes.tcl]

# SCALE
# Magic's nominal extraction tables, area in aF/um2 and perimeter in aF/um, at each layer's least width.
# SKY130: li 36.99 x 0.17 + 2 x 40.70 = 87.688, metal1 25.78 x 0.14 + 2 x 40.57 = 84.749, mean 86.219 aF/um.
# SG13G2: Metal1 35.015 x 0.16 + 2 x 39.585 = 84.772, Metal2 18.18 x 0.20 + 2 x 34.798 = 73.232, mean 79.002 aF/um.
test wiring.borrowed_scale_by_hand {
    near [wiring::per_length [sizes::kit sky130]] 86.219 0.001
    near [wiring::per_length [dict get $borrower kit]] 79.002 0.001
    near [wiring::borrowed_scale [dict get $borrower kit] [sizes::kit sky130]] [expr {79.002 / 86.219}] 1e-4
}

test wiring.borrowed_scale_in_both_orders {
    set forward [wiring::borrowed_scale [dict get $borrower kit] [sizes::kit sky130]]
    set backward [wiring::borrowed_scale [sizes::kit sky130] [dict get $borrower kit]]
    near [expr {$forward * $backward}] 1.0 1e-12
    expect {$forward < 1.0 && $backward > 1.0}
}

test wiring.borrowed_layer_without_width_fails {
    set kit [dict get $borrower kit]
    dict set kit wiring_layers {Metal1 {area 35.015 perimeter 39.585}}
    expect_error {*wiring layer Metal1 has no positive width*} {wiring::per_length $kit}
}

test wiring.kit_without_layers_fails {
    set kit [dict remove [dict get $borrower kit] wiring_layers]
    expect_error {*kit sg13g2 has no wiring_layers*} {wiring::per_length $kit}
}

# ROWS
test wiring.borrowed_nodes_scale_the_sky130_cell {
    set scale [wiring::borrowed_scale [dict get $borrower kit] [dict get $lender kit]]
    foreach node $wiring::nodes {
        near [expr {1e15 * [wiring::capacitance sg13g2 $borrower $node]}] \
            [expr {1e15 * $scale * [wiring::capacitance sky130 $lender $node]}] 1e-9
    }
    # DP of the committed SKY130 cell by the table, 7.36 fF, as make budgets measured it (7.37 fF)
    near [expr {1e15 * [wiring::capacitance sky130 $lender DP]}] 7.36 0.01
}

test wiring.borrowed_rows_keep_their_partners {
    set lent [lmap row [wiring::couplings sky130 $lender] {lrange $row 0 1}]
    set borrowed [lmap row [wiring::couplings sg13g2 $borrower] {lrange $row 0 1}]
    expect {$lent eq $borrowed}
}

test wiring.borrowed_table_lacking_a_node_fails {
    set text [read_file $committed_table]
    set kept {}
    set count 0
    set dropped {}
    foreach line [split [string trimright $text \n] \n] {
        set pair [lrange [split $line \t] 0 1]
        if {[regexp {^[A-Z]} $line] && "OUTN" in $pair} {
            lappend dropped "# dropped [join $pair] 0.0"
            continue
        }
        if {[regexp {^[A-Z]} $line]} {
            incr count
        }
        lappend kept $line
    }
    set kept [concat [lrange $kept 0 end-1] $dropped [list "# end $count rows"]]
    write_file $scratch/no_outn/sky130.tsv [join $kept \n]\n
    expect_error {*wiring table of kit sky130 has no row of node OUTN, which kit sg13g2 borrows*} \
        {from_folder $scratch/no_outn $borrower OUTP sg13g2}
}

test wiring.borrowed_lender_sizes_missing_fails {
    set kit [dict get $borrower kit]
    dict set kit wiring_borrowed {kit sky130 sizes design/sky130/no_such.sizes.tcl}
    expect_error {*borrows the wiring of *no_such.sizes.tcl, which is not found*} {wiring::borrowed $kit}
}

test wiring.borrowed_lender_of_another_kit_fails {
    set kit [dict get $borrower kit]
    dict set kit wiring_borrowed {kit sky130 sizes design/sg13g2/attempts/first.sizes.tcl}
    expect_error {*borrows kit sky130's wiring, but *first.sizes.tcl is sized for kit sg13g2*} {wiring::borrowed $kit}
}
