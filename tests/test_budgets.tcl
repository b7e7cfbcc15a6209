# Node budgets: the check against the kit's budgets, the scales and the command line

source sizer/budgets.tcl

set scratch build/tests/budgets
set inside tests/cases/budgets/inside.nodes.tsv
set committed design/sky130/strongarm_boosted.sizes.tcl
set budget_list {LP total 3.0 LN total 3.0 OUTP total 1.5 OUTN total 1.5 DP total 6.0 DN total 6.0
    CLK LP 0.2 CLK LN 0.2 CLK DP 0.2 CLK DN 0.2}
file delete -force $scratch
file mkdir $scratch

# HELPERS
# The hand file, or the file from, with a node's total, or its wiring to a partner, set to fF. A total moves with
# the wiring to VSS, and a pair of two nodes changes on both rows, so that the file stays whole.
proc with_figure {name node partner value {from ""}} {
    global inside scratch
    set columns [wiring::node_columns]
    set lines [split [string trimright [read_file [expr {$from eq "" ? $inside : $from}]] \n] \n]
    set fields [split [lsearch -inline -regexp $lines "^$node\t"] \t]
    if {$partner eq "total"} {
        set changes [list $node to_VSS_fF [expr {$value - [lindex $fields 1]}]]
    } else {
        set delta [expr {$value - [lindex $fields [lsearch $columns to_${partner}_fF]]}]
        set changes [list $node to_${partner}_fF $delta]
        if {$partner in $wiring::nodes} {
            lappend changes $partner to_${node}_fF $delta
        }
    }
    set lines [lmap line $lines {
        set fields [split $line \t]
        foreach {net column delta} $changes {
            if {[lindex $fields 0] ne $net} continue
            set at [lsearch $columns $column]
            lset fields $at [format %.4f [expr {[lindex $fields $at] + $delta}]]
            lset fields 1 [format %.4f [expr {[lindex $fields 1] + $delta}]]
        }
        join $fields \t
    }]
    write_file $scratch/$name.nodes.tsv [join $lines \n]\n
    return $scratch/$name.nodes.tsv
}

# The hand file with one edit
proc edited {name from to} {
    global inside scratch
    set text [read_file $inside]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "$inside has no '$from' to change"
    }
    write_file $scratch/$name.nodes.tsv $changed
    return $scratch/$name.nodes.tsv
}

# Rows of a check that are over, as {node partner}
proc over {rows} {
    return [lmap row $rows {expr {[lindex $row 4] eq "over" ? [lrange $row 0 1] : [continue]}}]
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

# The wiring table's prediction in farads: wiring::capacitance for a total, the pair's row otherwise
proc predicted {sizes node partner} {
    if {$partner eq "total"} {
        return [wiring::capacitance sky130 $sizes $node]
    }
    foreach row [wiring::couplings sky130 $sizes] {
        if {[lsort [lrange $row 0 1]] eq [lsort [list $node $partner]]} {
            return [lindex $row 2]
        }
    }
    error "the wiring table has no row for $node-$partner"
}

# CHECK
test budgets.inside_every_budget_passes {
    set rows [budgets::check sky130 $inside]
    expect {[lmap row $rows {lrange $row 0 1}] eq [lmap {node partner budget} $budget_list {list $node $partner}]}
    expect {[lmap row $rows {lindex $row 3}] eq [lmap {node partner budget} $budget_list {set budget}]}
    expect {[lmap row $rows {lindex $row 2}] eq {2.7400 2.6900 1.1700 1.1400 5.8500 5.8000 0.1200 0.1100 0.1500 0.1400}}
    expect {[over $rows] eq ""} "over: [over $rows]"
    lassign [command check $committed $inside] status output
    expect {$status == 0} "exit status $status: $output"
    expect {[regexp -line {^0 of 10 budgets over, 0 failing$} $output]} $output
    expect {[regexp -line {^0 of 40 imbalances over, 0 failing$} $output]} $output
}

test budgets.figure_at_each_budget_passes {
    foreach {node partner budget} $budget_list {
        set rows [budgets::check sky130 [with_figure at_${node}_$partner $node $partner $budget]]
        expect {[over $rows] eq ""} "$node $partner at $budget: over [over $rows]"
    }
}

# Each figure 0.0001 fF past its budget, the least step of a nodes file
foreach {node partner budget} $budget_list {
    set past [format %.4f [expr {$budget + 0.0001}]]
    test budgets.just_past_[string tolower ${node}_$partner]_fails [string map [list NODE $node PARTNER $partner \
            VALUE $past BUDGET [format %.4f $budget]] {
        set path [with_figure past_NODE_PARTNER NODE PARTNER VALUE]
        set rows [budgets::check sky130 $path]
        expect {[over $rows] eq {{NODE PARTNER}}} "over: [over $rows]"
        lassign [command check $committed $path] status output
        expect {$status == 1} "exit status $status: $output"
        expect {[regexp -line {^NODE +PARTNER +VALUE +BUDGET over$} $output]} "no line over on NODE PARTNER: $output"
        expect {[regexp -line {^1 of 10 budgets over, 1 failing$} $output]} $output
    }]
}

test budgets.missing_node_row_fails {
    set row [lsearch -inline -regexp [split [read_file $inside] \n] "^LN\t"]
    set path [edited no_row "$row\n" ""]
    expect_error {*9 nodes, expected 10 (missing: LN)*} {budgets::check sky130 $path}
    lassign [command check $committed $path] status output
    expect {$status == 1 && [string match "*missing: LN*" $output]} "exit status $status: $output"
}

test budgets.missing_partner_column_fails {
    set at [lsearch [wiring::node_columns] to_CLK_fF]
    set lines [lmap line [split [string trimright [read_file $inside] \n] \n] {
        expr {[string index $line 0] eq "#" ? $line : [join [lreplace [split $line \t] $at $at] \t]}
    }]
    write_file $scratch/no_column.nodes.tsv [string map {" to_CLK_fF" ""} [join $lines \n]]\n
    expect_error {*(missing: to_CLK_fF)*} {budgets::check sky130 $scratch/no_column.nodes.tsv}
    lassign [command check $committed $scratch/no_column.nodes.tsv] status output
    expect {$status == 1 && [string match "*missing: to_CLK_fF*" $output]} "exit status $status: $output"
}

test budgets.garbled_number_fails {
    set path [edited garbled "\nLP\t2.7400\t" "\nLP\t2.7,400\t"]
    expect_error {*'2.7,400' on LP is not a size*} {budgets::check sky130 $path}
    lassign [command check $committed $path] status output
    expect {$status == 1} "exit status $status: $output"
}

test budgets.unparsed_line_fails {
    set path [edited unknown_node "\nINN\t" "\nINM\t"]
    expect_error {*can't read the line 'INM	*} {budgets::check sky130 $path}
}

test budgets.unreadable_file_fails {
    expect_error {*measured nodes */none.nodes.tsv: not found*} {budgets::check sky130 $scratch/none.nodes.tsv}
    lassign [command check $committed $scratch/none.nodes.tsv] status output
    expect {$status == 1 && [string match "*not found*" $output]} "exit status $status: $output"
}

test budgets.nodes_of_other_sizes_fail {
    lassign [command check sizer/wiring/sky130/small.sizes.tcl $inside] status output
    expect {$status == 1} "exit status $status: $output"
    expect {[string match "*does not name the measure command on sizer/wiring/sky130/small.sizes.tcl*" $output]} $output
}

test budgets.command_without_its_arguments_fails {
    lassign [command check $committed] status output
    expect {$status == 2 && [string match "usage:*" $output]} "exit status $status: $output"
}

# OPEN BUDGETS
# DN is lifted with DP, so that the pair's wiring to VSS stays within its imbalance bound
test budgets.open_over_passes {
    set path [with_figure open_dp_over DP total 6.0001 [with_figure open_dn_lifted DN total 5.9501]]
    lassign [command check $committed $path --open tests/cases/budgets/open_dp.txt] status output
    expect {$status == 0} "exit status $status: $output"
    expect {[regexp -line {^DP +total +6.0001 +6.0000 over, open$} $output]} $output
    expect {[regexp -line {^1 of 10 budgets over, 0 failing$} $output]} $output
}

test budgets.open_row_does_not_cover_another_node {
    set path [with_figure open_dn_over DN total 6.0001]
    lassign [command check $committed $path --open tests/cases/budgets/open_dp.txt] status output
    expect {$status == 1} "exit status $status: $output"
    expect {[regexp -line {^DN +total +6.0001 +6.0000 over$} $output]} $output
}

test budgets.open_row_of_a_met_budget_fails {
    lassign [command check $committed $inside --open tests/cases/budgets/open_dp.txt] status output
    expect {$status == 1} "exit status $status: $output"
    expect {[string match "*ok, but listed open: remove the row budget:sky130:DP:total*" $output]} $output
}

test budgets.open_garbled_row_fails {
    expect_error {*is not 'budget:KIT:NODE:PARTNER reason'*} {budgets::open_list sky130 tests/cases/budgets/open_garbled.txt}
}

test budgets.open_unknown_budget_fails {
    expect_error {*names no budget of kit sky130*} {budgets::open_list sky130 tests/cases/budgets/open_unknown.txt}
}

test budgets.open_list_missing_fails {
    lassign [command check $committed $inside --open $scratch/no_such_list] status output
    expect {$status == 1 && [string match "*not found*" $output]} "exit status $status: $output"
}

# KIT
test budgets.kit_without_budgets_fails {
    expect_error {*kit sg13g2 has no wiring_budgets*} {budgets::check sg13g2 $inside}
    expect_error {*kit nokit has no rule file*} {budgets::check nokit $inside}
}

test budgets.garbled_kit_entry_fails {
    expect_error {*not a list of node, total or partner, and fF*} {budgets::parse sky130 {LP total}}
    expect_error {*budget on LQ, which is not a node*} {budgets::parse sky130 {LQ total 3.0}}
    expect_error {*budget of LP to LP, which is neither total nor*} {budgets::parse sky130 {LP LP 3.0}}
    expect_error {*budget '3,0' of LP total is not a number*} {budgets::parse sky130 {LP total 3,0}}
    expect_error {*budget '0' of LP total is not a number of fF above zero*} {budgets::parse sky130 {LP total 0}}
    expect_error {*budget of LP CLK is given twice*} {budgets::parse sky130 {CLK LP 0.2 LP CLK 0.3}}
}

# SCALES
# Expected ratios come from the wiring table itself, because the table is refitted from time to time
set small [sizes::read sizer/wiring/sky130/small.sizes.tcl]
set greatest [sizes::read sizer/wiring/sky130/grid_greatest.sizes.tcl]

test budgets.design_predicted_larger_scales_by_its_ratio {
    set scales [budgets::scales sky130 $greatest $small]
    expect {[lmap scale $scales {lrange $scale 0 1}] eq [lmap {node partner budget} $budget_list {list $node $partner}]}
    foreach scale $scales {
        lassign $scale node partner ratio
        set expected [expr {[predicted $greatest $node $partner] / [predicted $small $node $partner]}]
        expect {$expected > 1} "grid_greatest is predicted no larger than small on $node $partner"
        expect {$ratio == $expected} "$node $partner: ratio $ratio, expected $expected"
    }
}

test budgets.design_predicted_smaller_keeps_its_budget {
    foreach scale [budgets::scales sky130 $small $greatest] {
        lassign $scale node partner ratio
        expect {[predicted $small $node $partner] < [predicted $greatest $node $partner]}
        expect {$ratio == 1.0} "$node $partner: ratio $ratio, expected 1"
    }
}

# A wide inverter loads the outputs more, and many input units load DP and DN more, so each order scales some budgets
test budgets.scales_in_both_orders_take_each_budget_alone {
    set wide [sizes::read sizer/wiring/sky130/inverter_wide.sizes.tcl]
    set many [sizes::read sizer/wiring/sky130/input_many.sizes.tcl]
    foreach {design reference} [list $wide $many $many $wide] {
        set grown 0
        foreach scale [budgets::scales sky130 $design $reference] {
            lassign $scale node partner ratio
            set expected [expr {max(1.0, [predicted $design $node $partner] / [predicted $reference $node $partner])}]
            expect {$ratio == $expected} "$node $partner: ratio $ratio, expected $expected"
            incr grown [expr {$ratio > 1}]
        }
        expect {$grown > 0 && $grown < 10} "$grown of 10 budgets grown"
    }
}

test budgets.check_takes_the_scaled_budget {
    set scales [budgets::scales sky130 $greatest $small]
    foreach row [budgets::check sky130 $inside $scales] scale $scales {node partner budget} $budget_list {
        expect {[lindex $row 3] == $budget * [lindex $scale 2]} "$node $partner: budget [lindex $row 3]"
    }
    set scaled [expr {3.0 * [lindex $scales 0 2]}]
    set below [format %.4f [expr {floor($scaled * 10000) / 10000}]]
    set above [format %.4f [expr {(floor($scaled * 10000) + 1) / 10000}]]
    set path [with_figure scaled_below LP total $below]
    expect {[over [budgets::check sky130 $path]] eq {{LP total}}}
    expect {[over [budgets::check sky130 $path $scales]] eq ""}
    expect {[over [budgets::check sky130 [with_figure scaled_above LP total $above] $scales]] eq {{LP total}}}
    set ratio [expr {max(1.0, [predicted [sizes::read $committed] LP total] / [predicted $small LP total])}]
    lassign [command check $committed $inside sizer/wiring/sky130/small.sizes.tcl] status output
    expect {$status == 0 && [string match "budgets scaled by *" $output]} "exit status $status: $output"
    expect {[regexp -line "^LP +total +2.7400 +[format %.4f [expr {3.0 * $ratio}]] ok\$" $output]} $output
}

test budgets.scales_that_do_not_fit_the_budgets_fail {
    set scales [budgets::scales sky130 $greatest $small]
    expect_error {*9 scales for the 10 wiring budgets*} {budgets::check sky130 $inside [lrange $scales 1 end]}
    expect_error {*is not a ratio of 1 or more for the budget LP total*} {
        budgets::check sky130 $inside [lreplace $scales 0 0 {LP total 0.9}]
    }
    expect_error {*for the budget LP total*} {
        budgets::check sky130 $inside [lreplace $scales 0 1 [lindex $scales 1] [lindex $scales 0]]
    }
}
