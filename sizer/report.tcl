# Report of the sizing engine

# MISSES
# Rows and corners that a prediction misses, as {row corner value limit}
proc engine::misses {predicted limits} {
    set misses {}
    dict for {row corners} $predicted {
        dict for {corner value} $corners {
            if {$value > [dict get $limits $row]} {
                lappend misses [list $row $corner $value [dict get $limits $row]]
            }
        }
    }
    return $misses
}

# REPORT
proc engine::number {value} {
    if {![string is double -strict $value]} {
        return "none"
    }
    return [format [expr {abs($value) >= 100 ? "%.0f" : (abs($value) >= 10 ? "%.1f" : "%.3g")}] $value]
}

proc engine::report {result} {
    variable rows
    set units {decision_time ps cm_ratio "" offset_sigma mV noise mV energy fJ leakage nA}
    set lines [list "# Sizing engine report, [dict get $result kit]" ""]
    lappend lines "Predicted extracted figures of the written design, from the models with the wiring table, scaled by ngspice over model on the schematic of the checked designs. Margin target [expr {round(100 * [dict get $result margin])}] %." ""
    foreach note [borrowed_note [dict get $result sizes kit]] {
        lappend lines $note ""
    }

    # WRITTEN DESIGN
    lappend lines "## Written design" "" "| Device | Model | Units | Fingers | W (um) | L (um) |" "|---|---|---|---|---|---|"
    dict for {name device} [dict get $result sizes devices] {
        lappend lines "| $name | [dict get $device model] | [dict get $device units] | [dict get $device fingers] | [dict get $device w] | [dict get $device l] |"
    }
    lappend lines "" "| Row | Limit | Target | tt | ss_cold | ss_hot | ff_hot |" "|---|---|---|---|---|---|---|"
    foreach row $rows {
        set cells {}
        foreach corner {tt ss_cold ss_hot ff_hot} {
            lappend cells [expr {[dict exists $result predicted $row $corner] ? [number [dict get $result predicted $row $corner]] : ""}]
        }
        set unit [dict get $units $row]
        lappend lines "| $row | [string trim "[number [dict get $result limits $row]] $unit"] | [string trim "[number [dict get $result targets $row]] $unit"] | [join $cells { | }] |"
    }
    lappend lines "" "The same models on the schematic, without the wiring table, with the same corrections:" "" \
        "| Row | Limit | tt | ss_cold | ss_hot | ff_hot |" "|---|---|---|---|---|---|"
    foreach row $rows {
        set cells {}
        foreach corner {tt ss_cold ss_hot ff_hot} {
            lappend cells [expr {[dict exists $result schematic $row $corner] ? [number [dict get $result schematic $row $corner]] : ""}]
        }
        lappend lines "| $row | [string trim "[number [dict get $result limits $row]] [dict get $units $row]"] | [join $cells { | }] |"
    }
    lappend lines ""
    if {[llength [dict get $result misses]]} {
        foreach miss [dict get $result misses] {
            lassign $miss row corner value limit
            lappend lines "- Predicted miss: $row at $corner, [number $value] against [number $limit]."
        }
    } else {
        lappend lines "- No predicted miss."
    }

    # CHECKS
    lappend lines "" "## Checked designs" "" \
        "ngspice on the schematic. A design that decided wrongly or printed no figure is not chosen." "" \
        "| Design | Pass | tdec_ps ss_cold | tdec_ps ss_hot | cm_ratio ss_cold | energy_fj ff_hot | leakage_na ff_hot | boost | latch_n | Chosen |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    dict for {label entry} [dict get $result checked] {
        set figures [dict get $entry figures]
        lappend lines "| [dict get $entry name] | [dict get $entry pass] | [number [dict get $figures decision_time ss_cold]] | [number [dict get $figures decision_time ss_hot]] | [number [dict get $figures cm_ratio ss_cold]] | [number [dict get $figures energy ff_hot]] | [number [dict get $figures leakage ff_hot]] | [number [dict get $figures sensitivities boost]] | [number [dict get $figures sensitivities latch_n]] | [expr {$label eq [dict get $result chosen] ? "yes" : ""}] |"
    }
    set montecarlo [dict get $result montecarlo]
    if {![dict size $montecarlo] && ![dict size [dict get $result checked]]} {
        lappend lines "" "No ngspice run: the design is the best of the models alone."
        return [join $lines \n]
    }
    if {![dict size $montecarlo]} {
        lappend lines "" "No Monte Carlo and no fault runs of the written design in this build (--no-written-runs); make size runs them."
        return [join $lines \n]
    }
    lappend lines "" "Offset of the written design at tt on the schematic, [llength [dict get $montecarlo offsets_mv]] mismatch samples with seed $engine::seed: sigma [number [dict get $montecarlo sigma_mv]] mV, mean [number [dict get $montecarlo mean_mv]] mV."

    # FAULTS
    lappend lines "" "## Sizes-level faults" "" "ngspice on the schematic of the written design and of the faulted copy." "" \
        "| Fault | Figure | Corner | Written | Faulted | Limit |" "|---|---|---|---|---|---|"
    foreach {fault figure row} {tail_quarter tdec_ps decision_time boost_min_width cm_ratio cm_ratio} {
        foreach corner {tt ss_cold ss_hot ff_hot} {
            lassign [dict get $result faults $fault $corner] written faulted
            lappend lines "| $fault | $figure | $corner | [number $written] | [number $faulted] | [number [dict get $result limits $row]] |"
        }
    }
    lappend lines "" "## Search" "" "[dict get $result searched] designs ranked, [dict get $result refused] of them refused by a model."
    return [join $lines \n]
}
