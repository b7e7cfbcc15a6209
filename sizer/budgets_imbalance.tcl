# Pair imbalance: each mirrored pair's wiring to each partner against its twin's wiring to the mirrored partner

namespace eval budgets {
    # The bound on a difference is the greater of this share of the node's total and the floor, in fF
    variable imbalance_share 0.005
    variable imbalance_floor 0.01
}

# PAIRS
# Left node of each mirrored pair, in the order of the nodes file, and the twin of each net (itself if it has none)
proc budgets::pair_nodes {} {
    return [lmap node $wiring::nodes {expr {$node in [dict values $wiring::mirror] ? $node : [continue]}}]
}

proc budgets::twin {net} {
    foreach {right left} $wiring::mirror {
        if {$net eq $left} { return $right }
        if {$net eq $right} { return $left }
    }
    return $net
}

# Partners of a pair's row: every partner net but the node itself and its twin, since C(LP,LN) is one element
proc budgets::pair_partners {node} {
    return [lmap partner $wiring::partners {
        expr {$partner in [list $node [twin $node]] ? [continue] : $partner}
    }]
}

# CHECK
# Rows {node twin partner mirror node_fF twin_fF difference_fF total_fF bound_fF verdict}, verdict ok or over,
# of a measured nodes file; the difference is C(node, partner) less C(twin, mirror of partner), and the total
# the smaller of the twins' totals
proc budgets::imbalance {nodes_path} {
    return [imbalance_rows [wiring::read_nodes $nodes_path]]
}

# measured is a dict as wiring::read_nodes returns it
# Figures are compared in whole steps of 0.0001 fF, the resolution of a nodes file, because binary fractions would
# put a difference that equals its bound a hair above or below it.
proc budgets::imbalance_rows {measured} {
    variable imbalance_share
    variable imbalance_floor
    set floor_steps [expr {round($imbalance_floor * 10000)}]
    set rows {}
    foreach node [pair_nodes] {
        set twin [twin $node]
        foreach net [list $node $twin] {
            if {![dict exists $measured $net wiring]} {
                error "measured nodes: no row of $net, which the pair $node-$twin needs"
            }
        }
        set total [expr {min([dict get $measured $node wiring], [dict get $measured $twin wiring])}]
        set total_steps [expr {round($total * 10000)}]
        set bound [expr {max($total * $imbalance_share, $imbalance_floor)}]
        foreach partner [pair_partners $node] {
            set mirror [twin $partner]
            foreach {net column} [list $node $partner $twin $mirror] {
                if {![dict exists $measured $net partners $column]} {
                    error "measured nodes: no column to_${column}_fF on $net, which the pair $node-$twin needs"
                }
            }
            set here [dict get $measured $node partners $partner]
            set there [dict get $measured $twin partners $mirror]
            set steps [expr {abs(round($here * 10000) - round($there * 10000))}]
            set over [expr {$steps > max($total_steps * $imbalance_share, $floor_steps)}]
            lappend rows [list $node $twin $partner $mirror $here $there [expr {$here - $there}] $total $bound \
                [expr {$over ? "over" : "ok"}]]
        }
    }
    return $rows
}

# OPEN IMBALANCES
# Rows held open, as {node partner}, from rows 'imbalance:KIT:NODE:PARTNER reason', NODE the left node of its pair
proc budgets::open_imbalances {kitname path} {
    set known {}
    foreach node [pair_nodes] {
        foreach partner [pair_partners $node] {
            lappend known [list $node $partner]
        }
    }
    return [open_rows imbalance $kitname $path $known \
        "no pair and partner of the imbalance check (pairs by their left node: [join [pair_nodes] {, }];\
        partners: every partner net but the pair's own two)"]
}

# TABLE
# Lines of the imbalance table and its count, and how many rows fail
# A row over its bound fails unless open lists it, and a listed row within its bound fails too.
proc budgets::imbalance_table {kitname nodes_path open} {
    variable imbalance_share
    variable imbalance_floor
    set skipped [lmap node [pair_nodes] {string cat $node " and " [twin $node] " for " $node}]
    set lines [list \
        "imbalance of each mirrored pair: C(node, partner) against C(twin, mirror of partner); total_fF is the\
        smaller of the twins' totals, and the bound the greater of [expr {100 * $imbalance_share}] % of it and\
        $imbalance_floor fF" \
        "partners skipped as a pair's own nets: [join $skipped {, }]" \
        [format "%-5s %-5s %-7s %-7s %8s %8s %8s %8s %8s %s" node twin partner mirror node_fF twin_fF \
            diff_fF total_fF bound_fF verdict]]
    set rows [imbalance $nodes_path]
    set over 0
    set failed 0
    foreach row $rows {
        lassign $row node twin partner mirror here there difference total bound verdict
        set listed [expr {[list $node $partner] in $open}]
        if {$verdict eq "over"} {
            incr over
            if {$listed} { set verdict "over, open" } else { incr failed }
        } elseif {$listed} {
            set verdict "ok, but listed open: remove the row imbalance:$kitname:$node:$partner"
            incr failed
        }
        lappend lines [format "%-5s %-5s %-7s %-7s %8.4f %8.4f %8.4f %8.4f %8.5f %s" $node $twin $partner $mirror \
            $here $there $difference $total $bound $verdict]
    }
    lappend lines "$over of [llength $rows] imbalances over, $failed failing"
    return [list $failed $lines]
}
