# Wiring of a kit with no layout yet: another kit's table on that kit's written cell, scaled by metal capacitance

# SCALE
# Capacitance per um of a wire of least width over the field, in aF/um, as the mean over the kit's wiring layers.
# Each side adds its perimeter capacitance.
proc wiring::per_length {kit} {
    set kitname [dict get $kit name]
    if {![dict exists $kit wiring_layers] || ![llength [dict get $kit wiring_layers]]} {
        error "kit $kitname has no wiring_layers, so its metal capacitance per length is unknown"
    }
    set sum 0.0
    set count 0
    dict for {layer values} [dict get $kit wiring_layers] {
        foreach key {width area perimeter} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]
                    || [dict get $values $key] <= 0} {
                error "kit $kitname: wiring layer $layer has no positive $key"
            }
        }
        set sum [expr {$sum + [dict get $values area] * [dict get $values width] + 2 * [dict get $values perimeter]}]
        incr count
    }
    return [expr {$sum / $count}]
}

# Borrowing kit's capacitance per length over the lending kit's
proc wiring::borrowed_scale {kit lender} {
    return [expr {[per_length $kit] / [per_length $lender]}]
}

# BORROWED ROWS
# {net partner farads} of the lending kit's table on its written cell, scaled; every node must have a row
proc wiring::borrowed {kit} {
    variable nodes
    variable borrowed_rows
    set kitname [dict get $kit name]
    set terms [dict get $kit wiring_borrowed]
    foreach key {kit sizes} {
        if {![dict exists $terms $key]} {
            error "kit $kitname: wiring_borrowed names no $key"
        }
    }
    set path [file join $sizes::root [dict get $terms sizes]]
    if {![file readable $path]} {
        error "kit $kitname borrows the wiring of $path, which is not found"
    }
    set lender_table [table [dict get $terms kit]]
    set key [list $kitname [dict get $lender_table stamp] $path [file mtime $path]]
    if {[info exists borrowed_rows] && [lindex $borrowed_rows 0] eq $key} {
        return [lindex $borrowed_rows 1]
    }
    set lender_sizes [sizes::read $path]
    if {[dict get $lender_sizes kit name] ne [dict get $terms kit]} {
        error "kit $kitname borrows kit [dict get $terms kit]'s wiring, but $path is sized for kit [dict get $lender_sizes kit name]"
    }
    set scale [borrowed_scale $kit [dict get $lender_sizes kit]]
    set rows {}
    foreach row [evaluate [dict get $terms kit] $lender_sizes] {
        lassign $row net partner farads
        lappend rows [list $net $partner [expr {$farads * $scale}]]
    }
    foreach node $nodes {
        if {![llength [lsearch -all -index 0 $rows $node]] && ![llength [lsearch -all -index 1 $rows $node]]} {
            error "the wiring table of kit [dict get $terms kit] has no row of node $node, which kit $kitname borrows"
        }
    }
    set borrowed_rows [list $key $rows]
    return $rows
}
