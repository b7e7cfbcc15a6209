# Wiring model: size features, their extremes over the search grid, and the fit

set scratch build/tests/wiring_fit
source tests/wiring_helpers.tcl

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

# TAIL split against VSS: the tail (source on VSS) holds 8 drains of 2 um, 8 stubs and 16 fingers of 0.61 um; the
# input row the rest. DN against LP is DP against LN: the latch NMOS whose gate is on LN.
test wiring.split_features_by_hand {
    lassign [wiring::split_features $sizes TAIL VSS] shared other
    near [lindex $shared 0] 16.0 1e-9
    expect {[lindex $shared 1] == 8}
    near [lindex $shared 2] [expr {16 * 0.61}] 1e-9
    near [lindex $other 0] 9.0 1e-9
    expect {[lindex $other 1] == 18}
    expect {[wiring::split_features $sizes DN LP] eq [wiring::split_features $sizes DP LN]}
    lassign [wiring::split_features $sizes DP LN] shared other
    near [lindex $shared 0] 2.0 1e-9
    expect {[lindex $shared 1] == 2}
}

test wiring.right_nodes_mirror_the_left {
    foreach {right left} {DN DP LN LP OUTN OUTP INN INP} {
        expect {[wiring::features $sizes $right] eq [wiring::features $sizes $left]}
    }
}

# SEARCH GRID
test wiring.grid_extremes_by_hand {
    set rows {{DP DN net} {TAIL VSS net_split}}
    lassign [wiring::grid_extremes [sizes::kit sky130] $rows] dp tail
    near [lindex $dp 0 0] 4.98 1e-9
    near [lindex $dp 0 1] 17.04 1e-9
    near [lindex $dp 2 0] 13.99 1e-9
    near [lindex $dp 2 1] 34.57 1e-9
    expect {[lindex $dp 3] eq "-"}
    # The tail's drains: 2 units of 6 fingers, three drains each, to 4 units of 6 fingers, three each, at 2 um
    near [lindex $tail 0 0] 12.0 1e-9
    near [lindex $tail 0 1] 24.0 1e-9
}

# The axes' alternatives in the kit's order and reversed give the same extremes
test wiring.grid_extremes_in_either_order {
    set kit [sizes::kit sky130]
    set stages {}
    foreach {stage keep axes} [dict get $kit search_stages] {
        lappend stages $stage $keep [lmap axis $axes {lreverse $axis}]
    }
    set reversed [dict replace $kit search_stages $stages]
    set rows {{DP TAIL partner_split} {LP VDD net_split} {CLK INP both}}
    set forward [wiring::grid_extremes $kit $rows]
    set backward [wiring::grid_extremes $reversed $rows]
    foreach a $forward b $backward {
        foreach x $a y $b {
            if {$x eq "-"} continue
            expect {[lrange $x 0 1] eq [lrange $y 0 1]}
        }
    }
}

test wiring.grid_with_two_axes_on_one_device_fails {
    set kit [sizes::kit sky130]
    set stages [dict get $kit search_stages]
    lappend stages extra 1 [list [list [list tail {w 3.0}]]]
    expect_error {*two axes of the search grid of sky130 set tail*} {
        wiring::grid_extremes [dict replace $kit search_stages $stages] {{DP DN net}}
    }
}

# Every row's least and greatest design of the engine's grid, through the sizes reader and the wiring reader
test wiring.grid_extremes_read {
    set kit [sizes::kit sky130]
    set rows [lmap row [dict get [wiring::table sky130] rows] {dict with row {list $net $partner $basis}}]
    set designs [dict create]
    foreach slots [wiring::grid_extremes $kit $rows] {
        foreach slot $slots {
            if {$slot eq "-"} continue
            dict set designs [lindex $slot 2] 1
            dict set designs [lindex $slot 3] 1
        }
    }
    set number 0
    foreach devices [dict keys $designs] {
        incr number
        set lines [list "# Extreme design of the search grid" "kit sky130" "cell strongarm_boosted"]
        dict for {name device} $devices {
            set settings [lmap key {units fingers w l} {list $key [dict get $device $key]}]
            lappend lines "device $name [dict get $device model] [concat {*}$settings]"
        }
        write_file $scratch/grid/$number.sizes.tcl [join $lines \n]\n
        set extreme [sizes::read $scratch/grid/$number.sizes.tcl]
        wiring::couplings sky130 $extreme
        foreach node $wiring::nodes {
            expect {[wiring::capacitance sky130 $extreme $node] > 0}
        }
    }
    puts "  [dict size $designs] distinct extreme designs read"
    expect {$number >= 2}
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

# Each point of y = 2 + 3 x predicted by the line through the others
test wiring.left_out_points_of_a_line {
    set residuals [wiring::left_out {{1 0} {1 1} {1 2} {1 3} {1 4}} {2 5 8 11 14}]
    expect {[wiring::worst $residuals] < 1e-9 && [wiring::worst $residuals] > -1e-9}
}

# The worst residual is the largest in magnitude, of either sign and at either end
test wiring.worst_residual_either_sign {
    expect {[wiring::worst {0.2 -0.5 0.3}] == -0.5}
    expect {[wiring::worst {0.3 -0.5 0.2}] == -0.5}
    expect {[wiring::worst {-0.2 0.5 -0.3}] == 0.5}
    expect {[wiring::worst {-0.5 0.49}] == -0.5}
    expect {[wiring::worst {0.49 -0.5}] == -0.5}
}

# The least left-out residual wins, summed with the mirror's, in either order of the bases
test wiring.basis_of_least_left_out_residual {
    set kept [dict create {DP LP} {left_out {net 0.3 partner 0.1 both 0.2 net_split 0.4 partner_split 0.5}} \
        {DN LN} {left_out {net 0.3 partner 0.3 both 0.2 net_split 0.4 partner_split 0.5}}]
    expect {[wiring::choose_basis {DP LP} $kept] eq "both"}
    expect {[wiring::choose_basis {DN LN} $kept] eq "both"}
    dict set kept {DN LN} left_out {net 0.3 partner 0.15 both 0.2 net_split 0.4 partner_split 0.5}
    expect {[wiring::choose_basis {DP LP} $kept] eq "partner"}
    set kept [dict create {DP VSS} {left_out {net 0.2 net_split 0.1}}]
    expect {[wiring::choose_basis {DP VSS} $kept] eq "net_split"}
    set kept [dict create {DP VSS} {left_out {net 0.1 net_split 0.2}}]
    expect {[wiring::choose_basis {DP VSS} $kept] eq "net"}
}

test wiring.mirrored_pairs {
    expect {[wiring::mirrored {DP LN}] eq {DN LP}}
    expect {[wiring::mirrored {DP DN}] eq {DP DN}}
    expect {[wiring::mirrored {LP VDD}] eq {LN VDD}}
    expect {[wiring::mirrored {TAIL CLK}] eq {TAIL CLK}}
}

