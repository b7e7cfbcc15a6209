# Wiring model: wiring by partner net of an extracted netlist and of a measured nodes file

set scratch build/tests/wiring
source tests/wiring_helpers.tcl

# WIRING BY PARTNER
# partners.spice: DP to VSS 1.0 fF and 2.5 fF through VSUBS, to LP 0.5 fF and to DN 0.75 fF; LP to VDD 4 fF through
# an n-well piece; TAIL to CLK 0.125 fF; VDD to VSS 3 fF; 0.25 fF between two pieces of DP joins no other net
test wiring.pairs_by_partner {
    set pairs [wiring::pairs $cases/partners.spice]
    near [expr {1e15 * [dict get $pairs {VSS DP}]}] 3.5 1e-9
    near [expr {1e15 * [dict get $pairs {DP LP}]}] 0.5 1e-9
    near [expr {1e15 * [dict get $pairs {DP DN}]}] 0.75 1e-9
    near [expr {1e15 * [dict get $pairs {VDD LP}]}] 4.0 1e-9
    near [expr {1e15 * [dict get $pairs {TAIL CLK}]}] 0.125 1e-9
    near [expr {1e15 * [dict get $pairs {VSS VDD}]}] 3.0 1e-9
    expect {[dict size $pairs] == 6}
}

test wiring.partner_rows_sum_to_the_node_total {
    set pairs [wiring::pairs $cases/partners.spice]
    set split [wiring::partner_split $pairs DP]
    expect {[dict keys $split] eq $wiring::partners}
    near [expr {1e15 * [tcl::mathop::+ {*}[dict values $split]]}] 4.75 1e-9
    near [expr {1e15 * [dict get $split VSS]}] 3.5 1e-9
    expect {[dict get $split DP] == 0 && [dict get $split VDD] == 0}
    set split [wiring::partner_split $pairs LP]
    near [expr {1e15 * [tcl::mathop::+ {*}[dict values $split]]}] 4.5 1e-9
}

test wiring.substrate_and_well_map_to_their_supplies {
    expect {[wiring::partner_of VSUBS] eq "VSS"}
    expect {[wiring::partner_of w_n120_340] eq "VDD"}
    expect {[wiring::partner_of dp__a_1_2] eq "DP"}
    expect {[wiring::partner_of CLK__label2xt1] eq "CLK"}
}

test wiring.capacitor_to_an_unknown_net_fails {
    write_file $scratch/unknown.spice [string map {VSUBS a_5_6} [read_file $cases/partners.spice]]
    expect_error {*capacitor C1: net a_5_6 is not a net of the cell*} {wiring::pairs $scratch/unknown.spice}
}

test wiring.garbled_capacitor_fails {
    expect_error {*line 4 is not a capacitor*} {wiring::pairs $cases/garbled.spice}
}

test wiring.capacitor_not_a_number_fails {
    write_file $scratch/letters.spice [string map {2.5e-15 2.5x} [read_file $cases/partners.spice]]
    expect_error {*line 6 is not a capacitor*} {wiring::pairs $scratch/letters.spice}
}

test wiring.negative_capacitor_fails {
    write_file $scratch/negative.spice [string map {4e-15 -1e-18} [read_file $cases/partners.spice]]
    expect_error {*capacitor C4 is negative*} {wiring::pairs $scratch/negative.spice}
}

test wiring.unknown_line_fails {
    write_file $scratch/inductor.spice [string map {"C4 lp" "L4 lp"} [read_file $cases/partners.spice]]
    expect_error {*line 9 can't be read*} {wiring::pairs $scratch/inductor.spice}
}

test wiring.missing_netlist_fails {
    expect_error {*not found*} {wiring::pairs $cases/no_such.spice}
}

test wiring.junctions_by_terminal {
    set junctions [wiring::junctions $cases/two_pieces.spice]
    expect {[dict get $junctions NET] eq {0.2 1.4}}
    expect {[dict get $junctions VSS] eq {0.3 1.6}}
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

# MEASURED NODES
test wiring.measured_partners_sum_to_the_total {
    set found [wiring::read_nodes $cases/held_aside.nodes.tsv]
    foreach node $wiring::nodes {
        near [tcl::mathop::+ {*}[dict values [dict get $found $node partners]]] [dict get $found $node wiring] 0.001
    }
    near [dict get $found DP partners LP] 0.3120 1e-9
    expect {[lindex [dict get [wiring::measured $cases/held_aside.nodes.tsv] DP] 0] == 11.4069}
}

test wiring.measured_file_cut_fails {
    set path [edited_nodes cut "# end 10 rows" ""]
    expect_error {*no end line*} {wiring::read_nodes $path}
}

test wiring.measured_file_garbled_fails {
    set path [edited_nodes garbled "\nTAIL\t" "\nTAIL\t-"]
    expect_error {*on TAIL is not a size*} {wiring::read_nodes $path}
}

# The CLK column left out of the header and of every row
test wiring.measured_file_without_a_partner_column_fails {
    set lines {}
    foreach line [split [string trimright [read_file $cases/held_aside.nodes.tsv] \n] \n] {
        if {[string match "# columns *" $line]} {
            set line [string map {" to_CLK_fF" ""} $line]
        } elseif {[string index $line 0] ne "#"} {
            set line [join [lreplace [split $line \t] 11 11] \t]
        }
        lappend lines $line
    }
    write_file $scratch/no_clk.nodes.tsv [join $lines \n]\n
    expect_error {*columns are not*missing: to_CLK_fF*} {wiring::read_nodes $scratch/no_clk.nodes.tsv}
}

# DP's share to LP raised by 0.002 fF, past the file's rounding, so that its partners no longer add up
test wiring.measured_partners_off_the_total_fail {
    set path [edited_nodes off "\t0.3120\t0.1141\t" "\t0.3140\t0.1141\t"]
    expect_error {*partners of DP add up to 11.4090 fF, not its total 11.4069 fF*} {wiring::read_nodes $path}
}

test wiring.measured_pair_unlike_on_its_two_nodes_fails {
    set path [edited_nodes unlike "\t0.3120\t0.1141\t" "\t0.3130\t0.1131\t"]
    expect_error {*DP gives 0.3130 fF to LP, LP gives 0.3120 fF back*} {wiring::read_nodes $path}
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

test wiring.held_aside_is_not_fitted {
    expect {"tests/cases/wiring/held_aside.sizes.tcl" ni [fitted_variants]}
    expect {[lsearch -glob [fitted_variants] *held_aside*] < 0}
}
