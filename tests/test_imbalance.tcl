# Pair imbalance: each mirrored pair's wiring to each partner against its twin's, its bound, open rows and the command line

source sizer/budgets.tcl

set scratch build/tests/imbalance
set balanced tests/cases/budgets/balanced.nodes.tsv
set committed design/sky130/strongarm_boosted.sizes.tcl
set cases tests/cases/budgets
file delete -force $scratch
file mkdir $scratch

# HELPERS
# The balanced hand file with the wiring of each {node partner fF} of changes set to fF. A total moves with its
# partners, and a pair of two nodes changes on both rows, so that the file stays whole.
proc with_couplings {name changes} {
    global balanced scratch
    set columns [wiring::node_columns]
    set lines [split [string trimright [read_file $balanced] \n] \n]
    foreach {node partner value} $changes {
        set ends [list $node $partner]
        if {$partner in $wiring::nodes} {
            lappend ends $partner $node
        }
        foreach {net other} $ends {
            set at [lsearch -regexp $lines "^$net\t"]
            set fields [split [lindex $lines $at] \t]
            set column [lsearch $columns to_${other}_fF]
            lset fields 1 [format %.4f [expr {[lindex $fields 1] + $value - [lindex $fields $column]}]]
            lset fields $column [format %.4f $value]
            lset lines $at [join $fields \t]
        }
    }
    write_file $scratch/$name.nodes.tsv [join $lines \n]\n
    return $scratch/$name.nodes.tsv
}

# Rows of the imbalance check that are over, as {node partner}
proc over {rows} {
    return [lmap row $rows {expr {[lindex $row 9] eq "over" ? [list [lindex $row 0] [lindex $row 2]] : [continue]}}]
}

# Exit status and output of the command line
proc command {args} {
    set status 0
    if {[catch {exec tclsh sizer/budgets.tcl {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} { error $output }
    }
    return [list $status $output]
}

# CHECK
test imbalance.balanced_passes {
    set rows [budgets::imbalance $balanced]
    expect {[llength $rows] == 40} "[llength $rows] rows"
    expect {[lsort -unique [lmap row $rows {lindex $row 0}]] eq {DP INP LP OUTP}}
    set names [list {LN VSS VSS} {LN VDD VDD} {LN TAIL TAIL} {LN DP DN} {LN DN DP} {LN OUTP OUTN} {LN OUTN OUTP} \
        {LN CLK CLK} {LN INP INN} {LN INN INP}]
    expect {[lmap row [lsearch -all -inline -exact -index 0 $rows LP] {lrange $row 1 3}] eq $names}
    expect {[over $rows] eq ""} "over: [over $rows]"
    lassign [command check $committed $balanced] status output
    expect {$status == 0} "exit status $status: $output"
    expect {[regexp -line {^0 of 40 imbalances over, 0 failing$} $output]} $output
    expect {[string match "*total_fF is the smaller of the twins' totals*" $output]} $output
    expect {[regexp -line {^partners skipped as a pair's own nets: DP and DN for DP, LP and LN for LP, OUTP and OUTN for OUTP, INP and INN for INP$} $output]} $output
    expect {![regexp -line {^LP +LN +(LP|LN) } $output]} $output
}

# LP and LN are 2.74 fF each, so the bound is 0.0137 fF; each order just past it and just inside it. A node
# lowered takes its own total below 2.74 fF, and so the bound below 0.0137 fF.
foreach {order node twin} {lp_greater LP LN ln_greater LN LP} {
    test imbalance.${order}_just_past_fails [string map [list NODE $node] {
        foreach value {0.4638 0.4363} {
            set path [with_couplings past_NODE_$value [list NODE VDD $value]]
            expect {[over [budgets::imbalance $path]] eq {{LP VDD}}} "NODE-VDD $value: over [over [budgets::imbalance $path]]"
        }
        lassign [command check $committed [with_couplings past_NODE {NODE VDD 0.4638}]] status output
        expect {$status == 1} "exit status $status: $output"
        set figures [expr {"NODE" eq "LP" ? {0.4638 +0.4500 +0.0138} : {0.4500 +0.4638 +-0.0138}}]
        expect {[regexp -line "^LP +LN +VDD +VDD +$figures +2.7400 +0.01370 over\$" $output]} $output
        expect {[regexp -line {^0 of 10 budgets over, 0 failing$} $output]} $output
        expect {[regexp -line {^1 of 40 imbalances over, 1 failing$} $output]} $output
    }]
    test imbalance.${order}_just_inside_passes [string map [list NODE $node] {
        foreach value {0.4637 0.4364} {
            set rows [budgets::imbalance [with_couplings inside_NODE_$value [list NODE VDD $value]]]
            expect {[over $rows] eq ""} "NODE-VDD $value: over [over $rows]"
        }
    }]
}

# The node lifted by 0.0137 fF on three partners and 0.0139 fF on VDD is 2.795 fF, whose 0.5 % would admit VDD;
# its twin's 2.74 fF does not, in both orders
foreach {order node} {left_larger LP twin_larger LN} {
    test imbalance.smaller_total_sets_the_bound_$order [string map [list NODE $node] {
        set path [with_couplings smaller_NODE {NODE VSS 0.4137 NODE TAIL 0.0237 NODE CLK 0.1337 NODE VDD 0.4639}]
        expect {[dict get [wiring::read_nodes $path] NODE wiring] == 2.795}
        set rows [budgets::imbalance $path]
        expect {[over $rows] eq {{LP VDD}}} "over: [over $rows]"
        set row [lsearch -inline -exact -index 2 [lsearch -all -inline -exact -index 0 $rows LP] VDD]
        expect {[lindex $row 7] == 2.74 && abs([lindex $row 8] - 0.0137) < 1e-12} "total and bound: $row"
    }]
}

# OUTP and OUTN are 1.17 fF, whose 0.5 % is 0.00585 fF, so the floor of 0.01 fF decides, in both orders
test imbalance.floor_decides_a_small_node {
    foreach node {OUTP OUTN} {
        set rows [budgets::imbalance [with_couplings floor_inside_$node [list $node VDD 0.2600]]]
        expect {[over $rows] eq ""} "$node-VDD 0.2600: over [over $rows]"
        set row [lsearch -inline -exact -index 2 [lsearch -all -inline -exact -index 0 $rows OUTP] VDD]
        expect {[lindex $row 7] * 0.005 < 0.01 && [lindex $row 8] == 0.01} "total and bound: $row"
        set rows [budgets::imbalance [with_couplings floor_past_$node [list $node VDD 0.2601]]]
        expect {[over $rows] eq {{OUTP VDD}}} "$node-VDD 0.2601: over [over $rows]"
    }
}

# DP and DN are 5.85 fF, so 0.5 % decides at 0.02925 fF, in both orders
test imbalance.share_decides_a_large_node {
    foreach node {DP DN} {
        set rows [budgets::imbalance [with_couplings share_inside_$node [list $node VDD 0.3292]]]
        expect {[over $rows] eq ""} "$node-VDD 0.3292: over [over $rows]"
        set row [lsearch -inline -exact -index 2 [lsearch -all -inline -exact -index 0 $rows DP] VDD]
        expect {[lindex $row 7] == 5.85 && abs([lindex $row 8] - 0.02925) < 1e-12} "total and bound: $row"
        set rows [budgets::imbalance [with_couplings share_past_$node [list $node VDD 0.3293]]]
        expect {[over $rows] eq {{DP VDD}}} "$node-VDD 0.3293: over [over $rows]"
    }
}

# LN wired as LP is: C(LN,DP) = C(LP,DP), so a check that did not mirror the partner would see no imbalance
test imbalance.partner_mirrored_the_wrong_way_fails {
    set path [with_couplings wrong_way {LN DP 0.7000 LN DN 0.4000}]
    set measured [wiring::read_nodes $path]
    expect {[dict get $measured LP partners DP] == [dict get $measured LN partners DP]}
    expect {[dict get $measured LP partners DN] == [dict get $measured LN partners DN]}
    set rows [budgets::imbalance $path]
    expect {[over $rows] eq {{DP LP} {DP LN} {LP DP} {LP DN}}} "over: [over $rows]"
    set row [lsearch -inline -exact -index 2 [lsearch -all -inline -exact -index 0 $rows LP] DP]
    expect {[lrange $row 3 5] eq {DN 0.7000 0.4000}} "row LP DP: $row"
}

# MISSING INPUT
test imbalance.missing_partner_column_fails {
    set at [lsearch [wiring::node_columns] to_VDD_fF]
    set lines [lmap line [split [string trimright [read_file $balanced] \n] \n] {
        expr {[string index $line 0] eq "#" ? $line : [join [lreplace [split $line \t] $at $at] \t]}
    }]
    write_file $scratch/no_column.nodes.tsv [string map {" to_VDD_fF" ""} [join $lines \n]]\n
    expect_error {*(missing: to_VDD_fF)*} {budgets::imbalance $scratch/no_column.nodes.tsv}
    lassign [command check $committed $scratch/no_column.nodes.tsv] status output
    expect {$status == 1 && [string match "*missing: to_VDD_fF*" $output]} "exit status $status: $output"
    set measured [wiring::read_nodes $balanced]
    dict unset measured LN partners VDD
    expect_error {*no column to_VDD_fF on LN, which the pair LP-LN needs*} {budgets::imbalance_rows $measured}
}

test imbalance.missing_node_row_fails {
    set lines [split [read_file $balanced] \n]
    write_file $scratch/no_row.nodes.tsv [join [lsearch -all -inline -not -regexp $lines "^LN\t"] \n]
    expect_error {*9 nodes, expected 10 (missing: LN)*} {budgets::imbalance $scratch/no_row.nodes.tsv}
    lassign [command check $committed $scratch/no_row.nodes.tsv] status output
    expect {$status == 1 && [string match "*missing: LN*" $output]} "exit status $status: $output"
    set measured [wiring::read_nodes $balanced]
    dict unset measured LN
    expect_error {*no row of LN, which the pair LP-LN needs*} {budgets::imbalance_rows $measured}
}

# OPEN ROWS
test imbalance.open_over_passes {
    set path [with_couplings open_over {LP VDD 0.4638}]
    lassign [command check $committed $path --open $cases/open_imbalance.txt] status output
    expect {$status == 0} "exit status $status: $output"
    expect {[regexp -line {^LP +LN +VDD +VDD +0.4638 +0.4500 +0.0138 +2.7400 +0.01370 over, open$} $output]} $output
    expect {[regexp -line {^1 of 40 imbalances over, 0 failing$} $output]} $output
}

test imbalance.open_row_covers_only_its_own_row {
    set path [with_couplings open_other {LP VDD 0.4638 OUTP VDD 0.2601}]
    lassign [command check $committed $path --open $cases/open_imbalance.txt] status output
    expect {$status == 1} "exit status $status: $output"
    expect {[regexp -line {^OUTP +OUTN +VDD +VDD +0.2601 +0.2500 +0.0101 +1.1700 +0.01000 over$} $output]} $output
    expect {[regexp -line {^2 of 40 imbalances over, 1 failing$} $output]} $output
}

test imbalance.open_row_that_is_met_fails {
    lassign [command check $committed $balanced --open $cases/open_imbalance.txt] status output
    expect {$status == 1} "exit status $status: $output"
    expect {[regexp -line {^LP +LN +VDD +VDD .* ok, but listed open: remove the row imbalance:sky130:LP:VDD$} $output]} $output
    expect {[regexp -line {^0 of 40 imbalances over, 1 failing$} $output]} $output
}

test imbalance.open_row_naming_no_pair_fails {
    foreach {name row} {right_node LN:VDD no_pair TAIL:VDD own_partner LP:LN} {
        expect_error "*imbalance:sky130:$row names no pair and partner of the imbalance check*" {
            budgets::open_imbalances sky130 $cases/open_imbalance_$name.txt
        }
    }
    lassign [command check $committed $balanced --open $cases/open_imbalance_right_node.txt] status output
    expect {$status == 1 && [string match "*names no pair and partner*" $output]} "exit status $status: $output"
}

test imbalance.open_garbled_row_fails {
    foreach name {garbled no_reason} {
        expect_error {*is not 'imbalance:KIT:NODE:PARTNER reason'*} {
            budgets::open_imbalances sky130 $cases/open_imbalance_$name.txt
        }
    }
}

test imbalance.open_rows_of_other_kinds_and_kits_are_read_past {
    expect {[budgets::open_imbalances sky130 $cases/open_imbalance.txt] eq {{LP VDD}}}
    expect {[budgets::open_imbalances sg13g2 $cases/open_imbalance.txt] eq {{LP VSS}}}
    expect {[budgets::open_list sky130 $cases/open_imbalance.txt] eq ""}
    expect {[budgets::open_imbalances sky130 $cases/open_dp.txt] eq ""}
}

# EXIT STATUS
# DP and DN both at 6.0001 fF: over their budgets and balanced
test imbalance.budgets_open_and_pairs_balanced_pass {
    set path [with_couplings both_over {DP VSS 0.9501 DN VSS 0.9501}]
    lassign [command check $committed $path --open $cases/open_dp_dn.txt] status output
    expect {$status == 0} "exit status $status: $output"
    expect {[regexp -line {^2 of 10 budgets over, 0 failing$} $output]} $output
    expect {[regexp -line {^0 of 40 imbalances over, 0 failing$} $output]} $output
}

test imbalance.budget_failing_alone_fails {
    lassign [command check $committed [with_couplings both_over {DP VSS 0.9501 DN VSS 0.9501}]] status output
    expect {$status == 1} "exit status $status: $output"
    expect {[regexp -line {^2 of 10 budgets over, 2 failing$} $output]} $output
    expect {[regexp -line {^0 of 40 imbalances over, 0 failing$} $output]} $output
}
