# Fit of the wiring table, pair of nets by pair, from measured variants

# LEAST SQUARES
# Least squares with every coefficient at zero or above
# Each feature adds metal, so a negative coefficient only fits noise. Every subset of the columns is solved and the
# best one with no negative coefficient is kept, which is the non-negative least-squares solution. Returns
# the coefficients, zero for columns left out.
proc wiring::solve {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $values] || [llength $rows] < $count + 2} {
        error "fit: [llength $rows] points for $count coefficients, at least [expr {$count + 2}] needed"
    }
    # Normal equations of all the columns, once; each subset takes its rows and columns of them
    set gram {}
    set right {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows { set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}] }
            lappend line $sum
        }
        lappend gram $line
        set sum 0.0
        foreach row $rows value $values { set sum [expr {$sum + [lindex $row $i] * $value}] }
        lappend right $sum
    }
    set best ""
    set best_sum ""
    for {set mask 1} {$mask < (1 << $count)} {incr mask} {
        set used {}
        for {set i 0} {$i < $count} {incr i} {
            if {$mask & (1 << $i)} { lappend used $i }
        }
        set solution [normal_equations [lmap i $used {lmap j $used {lindex $gram $i $j}}] [lmap i $used {lindex $right $i}]]
        if {$solution eq "" || [tcl::mathfunc::min {*}$solution] < 0} continue
        set coefficients [lrepeat $count 0.0]
        foreach i $used value $solution {
            lset coefficients $i $value
        }
        set sum 0.0
        foreach residual [residuals $rows $values $coefficients] {
            set sum [expr {$sum + $residual ** 2}]
        }
        if {$best_sum eq "" || $sum < $best_sum - 1e-12 * max(1.0, $best_sum)} {
            set best $coefficients
            set best_sum $sum
        }
    }
    if {$best eq ""} {
        error "fit: no set of columns gives coefficients of zero or above"
    }
    return $best
}

# Solution of the normal equations by Gaussian elimination; empty when the columns are dependent
proc wiring::normal_equations {gram right} {
    set count [llength $right]
    set matrix [lmap line $gram value $right {concat $line $value}]
    set scale 0.0
    for {set i 0} {$i < $count} {incr i} {
        set scale [expr {max($scale, abs([lindex $matrix $i $i]))}]
    }
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $k]) <= 1e-9 * $scale} {
            return {}
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $k} continue
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $count} {incr i} {
        lappend solution [expr {[lindex $matrix $i $count] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Fitted minus measured, for each point
proc wiring::residuals {rows values coefficients} {
    set result {}
    foreach row $rows value $values {
        set fitted 0.0
        foreach x $row c $coefficients { set fitted [expr {$fitted + $x * $c}] }
        lappend result [expr {$fitted - $value}]
    }
    return $result
}

# Residual of the largest magnitude, with its sign
proc wiring::worst {residuals} {
    set worst 0.0
    foreach residual $residuals {
        if {abs($residual) > abs($worst)} { set worst $residual }
    }
    return $worst
}

proc wiring::rms {residuals} {
    set sum 0.0
    foreach residual $residuals { set sum [expr {$sum + $residual ** 2}] }
    return [expr {sqrt($sum / [llength $residuals])}]
}

# Coefficients of the columns that are not zero in every point, zero for the others
proc wiring::solve_kept {rows values} {
    set count [llength [lindex $rows 0]]
    set kept {}
    for {set i 0} {$i < $count} {incr i} {
        if {[tcl::mathfunc::max {*}[lmap row $rows {expr {abs([lindex $row $i])}}]] > 0} { lappend kept $i }
    }
    set solution [solve [lmap row $rows {lmap i $kept {lindex $row $i}}] $values]
    set coefficients [lrepeat $count 0.0]
    foreach i $kept value $solution { lset coefficients $i $value }
    return $coefficients
}

# Residuals of each point predicted by the fit to all the others
proc wiring::left_out {rows values} {
    set result {}
    for {set i 0} {$i < [llength $rows]} {incr i} {
        set coefficients [solve_kept [lreplace $rows $i $i] [lreplace $values $i $i]]
        lappend result [lindex [residuals [list [lindex $rows $i]] [list [lindex $values $i]] $coefficients] 0]
    }
    return $result
}

# ROWS
# Points of a row on a basis: the constant, then the slots that the basis fills
proc wiring::basis_row {sizes features_of net partner basis} {
    return [concat 1.0 [lsearch -all -inline -not -exact [slot_values $sizes $net $partner $basis $features_of] -]]
}

# Pairs of the table, each once: every node with each later node and with the supplies
proc wiring::table_pairs {} {
    variable nodes
    variable supplies
    set result {}
    foreach net $nodes {
        foreach partner [concat [lrange $nodes [lsearch -exact $nodes $net]+1 end] $supplies] {
            lappend result [list $net $partner]
        }
    }
    return $result
}

# The pair that a pair mirrors, in the table's order
proc wiring::mirrored {pair} {
    variable mirror
    variable nodes
    set swap [concat $mirror [lreverse $mirror]]
    set result [lmap net $pair {expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}}]
    if {[lsearch -exact $nodes [lindex $result 0]] > [lsearch -exact $nodes [lindex $result 1]]
            && [lindex $result 1] in $nodes} {
        set result [lreverse $result]
    }
    return $result
}

# FIT
# Fits every pair over the variants measured under run_folder/NAME/nodes.tsv and writes sizer/wiring/KIT.tsv
# A pair under wiring::negligible in every variant is dropped. A pair and its mirror take the basis whose fits
# predict the variants left out of them best, summed over the two; a richer basis always fits the points that
# it was fitted on at least as well. Each pair has its own coefficients.
proc wiring::fit {kitname run_folder sizes_paths} {
    variable folder
    variable features
    variable negligible
    sizes::kit $kitname
    set names {}
    set points {}
    foreach path $sizes_paths {
        set name [file tail [regsub {\.sizes\.tcl$} $path {}]]
        if {$name in $names} {
            error "fit: two variants are named $name"
        }
        lappend names $name
        set sizes [sizes::read $path]
        if {[dict get $sizes kit name] ne $kitname} {
            error "fit: $path is a sizes file of kit [dict get $sizes kit name], not $kitname"
        }
        lappend points [list $name $sizes [all_features $sizes] [read_nodes [file join $run_folder $name nodes.tsv]]]
    }

    # LEFT OUT
    set dropped {}
    set kept {}
    foreach pair [table_pairs] {
        lassign $pair net partner
        set values [lmap point $points {dict get [lindex $point 3] $net partners $partner}]
        set largest [tcl::mathfunc::max {*}$values]
        if {$largest < $negligible} {
            lappend dropped [format "# dropped %s %s %.4f" $net $partner $largest]
            continue
        }
        dict set kept $pair values $values
        foreach basis [bases $net $partner] {
            set rows [lmap point $points {basis_row [lindex $point 1] [lindex $point 2] $net $partner $basis}]
            dict set kept $pair rows $basis $rows
            dict set kept $pair left_out $basis [rms [left_out $rows $values]]
        }
    }

    # BASES
    set rows_out {}
    set choices {}
    set fitted [dict create]
    dict for {pair entry} $kept {
        lassign $pair net partner
        set basis [choose_basis $pair $kept]
        set choice [list "# choice $net $partner"]
        foreach candidate [bases $net $partner] {
            lappend choice $candidate [format %.4f [dict get $entry left_out $candidate]]
        }
        lappend choices [join [concat $choice "chosen $basis"] " "]
        set rows [dict get $entry rows $basis]
        set values [dict get $entry values]
        set coefficients [solve_kept $rows $values]
        set residuals [residuals $rows $values $coefficients]
        foreach point $points residual $residuals value $values {
            dict lappend fitted [lindex $point 0] [list $net $partner [expr {$value + $residual}]]
        }
        set slots [lmap point $points {slot_values [lindex $point 1] $net $partner $basis [lindex $point 2]}]
        lappend rows_out [table_row $net $partner $basis $coefficients $residuals $slots]
    }
    lassign [node_report $points $fitted $dropped] point_lines node_lines
    set lines [list "# make wiring wrote this table (tclsh sizer/wiring.tcl fit) from [join $sizes_paths { }]" \
        "# kit $kitname" "# features $features" "# columns [join [table_columns] { }]" \
        "# bases net: the net's features in the first slots; partner: the partner's in the second" \
        "# bases both: the net's features in the first slots, the partner's in the second" \
        "# bases net_split, partner_split: that net's features on devices with a drain, gate or source on the other net in the first slots, on its other devices in the second" \
        "# point VARIANT NODE measured_fF fitted_fF, the node's total over its rows" {*}$point_lines \
        "# node NODE rms_fF worst_fF dropped_fF, the total against the extraction and the most that dropped pairs carry" \
        {*}$node_lines "# choice NET PARTNER BASIS left_out_rms_fF ..., each basis's residual on the variants left out of its fit" \
        {*}$choices "# dropped NET PARTNER largest_fF, pairs under $negligible fF in every variant" {*}$dropped \
        {*}$rows_out "# end [llength $rows_out] rows"]
    file mkdir $folder
    set path [file join $folder $kitname.tsv]
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    # The new table must read back before it replaces the old one
    load $path.new
    file rename -force $path.new $path
    return [join [concat $lines [junction_report $points]] \n]
}

# Basis of a pair: the least sum of squares of its left-out residual and its mirror's, the first basis on a tie
# kept maps each pair of the fit to a dict whose left_out maps each basis to its left-out rms.
proc wiring::choose_basis {pair kept} {
    set best ""
    foreach basis [bases {*}$pair] {
        set score [expr {[dict get $kept $pair left_out $basis] ** 2}]
        set other [mirrored $pair]
        if {$other ne $pair && [dict exists $kept $other]} {
            set score [expr {$score + [dict get $kept $other left_out $basis] ** 2}]
        }
        if {$best eq "" || $score < [lindex $best 1] - 1e-9} {
            set best [list $basis $score]
        }
    }
    return [lindex $best 0]
}

# Row of the table: the constant, a coefficient in each slot that the basis fills and "-" in the others,
# residuals, and the range of each filled slot over the variants
proc wiring::table_row {net partner basis coefficients residuals slots} {
    set row [list $net $partner $basis [format %.5f [lindex $coefficients 0]]]
    set ranges {}
    set used 1
    for {set slot 0} {$slot < [llength [lindex $slots 0]]} {incr slot} {
        set values [lmap point $slots {lindex $point $slot}]
        if {[lindex $values 0] eq "-"} {
            lappend row -
            lappend ranges -
            continue
        }
        lappend row [format %.5f [lindex $coefficients $used]]
        incr used
        lappend ranges [format %.4f:%.4f [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return [join [concat $row [format %.4f [rms $residuals]] [format %.4f [worst $residuals]] $ranges] \t]
}

# Each node's total over its rows against its measured total, and the most that its dropped pairs carry
proc wiring::node_report {points fitted dropped} {
    variable nodes
    set point_lines {}
    set node_lines {}
    foreach node $nodes {
        set residuals {}
        foreach point $points {
            set name [lindex $point 0]
            set total 0.0
            foreach entry [dict get $fitted $name] {
                lassign $entry net partner value
                if {$node in [list $net $partner]} { set total [expr {$total + $value}] }
            }
            set measured [dict get [lindex $point 3] $node wiring]
            lappend point_lines [format "# point %s %s %.4f %.4f" $name $node $measured $total]
            lappend residuals [expr {$total - $measured}]
        }
        set most 0.0
        foreach point $points {
            set sum 0.0
            foreach line $dropped {
                lassign [lrange $line 2 3] net partner
                if {$node in [list $net $partner]} {
                    set sum [expr {$sum + [dict get [lindex $point 3] $net partners $partner]}]
                }
            }
            set most [expr {max($most, $sum)}]
        }
        lappend node_lines [format "# node %s %.4f %.4f %.4f" $node [rms $residuals] [worst $residuals] $most]
    }
    return [list $point_lines $node_lines]
}

# Junctions reported, not fitted
# The table holds wiring only; the device models take their junctions from the schematic's areas.
proc wiring::junction_report {points} {
    variable nodes
    set lines {}
    foreach node $nodes {
        set areas {}
        set perimeters {}
        foreach point $points {
            lassign [dict get [lindex $point 3] $node junctions] area_schematic area_extracted perimeter_schematic perimeter_extracted
            if {$area_schematic > 0} {
                lappend areas [expr {100.0 * ($area_extracted - $area_schematic) / $area_schematic}]
                lappend perimeters [expr {100.0 * ($perimeter_extracted - $perimeter_schematic) / $perimeter_schematic}]
            }
        }
        if {[llength $areas]} {
            lappend lines [format "junctions %s, extracted against schematic: area %+.1f to %+.1f %%, perimeter %+.1f to %+.1f %%" \
                $node [tcl::mathfunc::min {*}$areas] [tcl::mathfunc::max {*}$areas] \
                [tcl::mathfunc::min {*}$perimeters] [tcl::mathfunc::max {*}$perimeters]]
        }
    }
    return $lines
}
