# Tables of the offset study

# TABLES
proc study::number {value} {
    return [engine::number $value]
}

proc study::attempt_table {records} {
    variable corners
    set lines {"| Attempt | Commit | Corner | tdec_ps | cm_ratio | energy_fj | leakage_na |" "|---|---|---|---|---|---|---|"}
    foreach record $records {
        foreach corner $corners {
            set cells {}
            foreach row {decision_time cm_ratio energy leakage} {
                lappend cells [expr {[dict exists $record figures $row $corner] ? [number [dict get $record figures $row $corner]] : ""}]
            }
            lappend lines "| [dict get $record name] | [dict get $record commit] | $corner | [join $cells { | }] |"
        }
    }
    lappend lines "" "| Attempt | Sizes | offset sigma tt (mV) | offset mean tt (mV) | offset sigma ss_cold (mV) | Command |" "|---|---|---|---|---|---|"
    foreach record $records {
        set cells {}
        foreach {row corner} {offset_sigma tt offset_mean tt offset_sigma ss_cold} {
            if {[dict exists $record figures $row $corner]} {
                lappend cells [number [dict get $record figures $row $corner]]
            } else {
                lappend cells [expr {[list $row $corner] in [dict get $record unmeasured] ? "not measured" : ""}]
            }
        }
        lappend lines "| [dict get $record name] | `[dict get $record sizes]` | [join $cells { | }] | `[dict get $record command]` |"
    }
    return [join $lines \n]
}

proc study::front_table {front} {
    set lines {"| Offset (mV) | Energy (fJ) | Decision time (ps) | Latch NMOS | Input |" "|---|---|---|---|---|"}
    foreach point $front {
        set devices [dict create]
        foreach line [split [dict get $point label] \n] {
            dict set devices [lindex $line 0] [lrange $line 1 end]
        }
        lassign [dict get $devices latch_n] model units fingers w l
        set latch "$model, $fingers × $w / $l"
        lassign [dict get $devices input] model units fingers w l
        set input "$units units of $fingers × $w / $l"
        lappend lines "| [number [dict get $point offset]] | [number [dict get $point energy]] | [number [dict get $point time]] | $latch | $input |"
    }
    return [join $lines \n]
}

# The predictions are for the extracted cell, or with the borrowed wiring where the kit has no layout yet
proc study::checked_table {result wiring} {
    set lines [list "| Design | tdec_ps ss_cold | tdec_ps ss_hot | energy_fj ff_hot | Predicted offset (mV) | Predicted energy, $wiring (fJ) | Predicted decision time, $wiring (ps) | Written |" "|---|---|---|---|---|---|---|---|"]
    dict for {label entry} [dict get $result checked] {
        set figures [dict get $entry figures]
        set predicted [dict get $entry predicted]
        lappend lines "| [dict get $entry name] | [number [dict get $figures decision_time ss_cold]] | [number [dict get $figures decision_time ss_hot]] | [number [dict get $figures energy ff_hot]] | [number [dict get $predicted offset_sigma tt]] | [number [worst $predicted energy]] | [number [worst $predicted decision_time]] | [expr {$label eq [dict get $result chosen] ? "yes" : ""}] |"
    }
    return [join $lines \n]
}

# The first cell's record carries its extracted wiring as figures wiring_fF NODE VALUE
proc study::node_table {result records folder} {
    variable nodes
    set sizes [dict get $result sizes]
    set cell [dict get $sizes cell]
    set layout [file join $sizes::root build [dict get $result kit] $cell.gds]
    if {![file readable $layout]} {
        error "no layout $layout of the written design: run make layout first"
    }
    file mkdir $folder
    file copy -force $layout [file join $folder $cell.gds]
    set written [file join $folder written.sizes.tcl]
    engine::write_sizes $written [dict get $result kit] [dict get $sizes devices] "the written design, for its extraction"
    wiring::measure $written $folder
    set measured [wiring::measured [file join $folder nodes.tsv]]
    set lines {"| Node | Wiring table (fF) | Extracted (fF) | Gap | First cell, extracted (fF) |" "|---|---|---|---|---|"}
    set first [lsearch -inline -index 1 -exact [lmap record $records {list $record [dict get $record name]}] first]
    if {$first eq "" || ![dict exists [lindex $first 0] figures wiring_fF]} {
        error "no attempt record named first with its extracted wiring"
    }
    set first [dict get [lindex $first 0] figures wiring_fF]
    foreach node $nodes {
        set table [expr {1e15 * [wiring::capacitance [dict get $result kit] $sizes $node]}]
        set extracted [lindex [dict get $measured $node] 0]
        lappend lines "| $node | [format %.2f $table] | [format %.2f $extracted] | [predictions::gap $table $extracted] | [dict get $first $node] |"
    }
    return [join $lines \n]
}

# Each attempt's figures beside the engine's prediction for its sizes, with the corrections of the scan in use.
# A design that a model refuses gives its reason in the first column of predictions.
proc study::predicted_table {records} {
    set lines {"| Attempt | Offset (mV) | Predicted offset (mV) | Energy (fJ) | Predicted energy (fJ) | Decision time (ps) | Predicted decision time (ps) |" "|---|---|---|---|---|---|---|"}
    foreach record $records {
        set figures [dict get $record figures]
        set sizes [sizes::read [file join $sizes::root [dict get $record sizes]]]
        set refused [catch {engine::predict $sizes} predicted]
        set cells {}
        foreach row {offset_sigma energy decision_time} {
            lappend cells [number [expr {$row eq "offset_sigma" ? [dict get $figures $row tt] : [worst $figures $row]}]]
            if {$refused} {
                lappend cells [expr {$row eq "offset_sigma" ? "refused by a model: [lindex [split $predicted \n] 0]" : "refused"}]
            } else {
                lappend cells [number [expr {$row eq "offset_sigma" ? [dict get $predicted $row tt] : [worst $predicted $row]}]]
            }
        }
        lappend lines "| [dict get $record name] | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# A kit with no layout yet: the lending kit's table on its written cell, node by node, and the wiring that the
# engine takes from it, the same for every design of the kit
proc study::borrowed_node_table {result} {
    variable nodes
    set kit [dict get $result sizes kit]
    if {![dict exists $kit wiring_borrowed]} {
        error "kit [dict get $result kit] borrows no wiring"
    }
    set lender [dict get $kit wiring_borrowed kit]
    set lender_sizes [sizes::read [file join $sizes::root [dict get $kit wiring_borrowed sizes]]]
    set scale [wiring::borrowed_scale $kit [dict get $lender_sizes kit]]
    set lines [list "| Node | [string toupper $lender] table on its written cell (fF) | Borrowed, scaled by [format %.4f $scale] (fF) |" \
        "|---|---|---|"]
    foreach node $nodes {
        set lent [expr {1e15 * [wiring::capacitance $lender $lender_sizes $node]}]
        set borrowed [expr {1e15 * [wiring::capacitance [dict get $result kit] [dict get $result sizes] $node]}]
        lappend lines "| $node | [format %.2f $lent] | [format %.2f $borrowed] |"
    }
    return [join $lines \n]
}
