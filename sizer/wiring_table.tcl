# Reader of the wiring table: each node's wiring in total and by partner net, refused outside the fitted range

# TABLE
proc wiring::table_columns {} {
    set slots [concat [lmap name {strips_fF_per_um stubs_fF_each length_fF_per_um} {string cat first_ $name}] \
        [lmap name {strips_fF_per_um stubs_fF_each length_fF_per_um} {string cat second_ $name}]]
    set ranges [concat [lmap name {strips_um stubs length_um} {string cat first_ $name}] \
        [lmap name {strips_um stubs length_um} {string cat second_ $name}]]
    return [concat net partner basis constant_fF $slots rms_fF worst_fF $ranges]
}

# What a slot of a row holds, for messages
proc wiring::slot_label {net partner basis slot} {
    variable features
    set feature [lindex $features [expr {$slot % [llength $features]}]]
    set second [expr {$slot >= [llength $features]}]
    switch -- $basis {
        net { return "$feature of $net" }
        partner { return "$feature of $partner" }
        both { return "$feature of [expr {$second ? $partner : $net}]" }
    }
    lassign [expr {$basis eq "net_split" ? [list $net $partner] : [list $partner $net]}] own other
    return "$feature of $own on devices [expr {$second ? "without" : "with"}] a terminal on $other"
}

# Table of a kit
proc wiring::table {kitname} {
    variable folder
    variable tables
    set path [file join $folder $kitname.tsv]
    # A table read before skips the kit check, which costs most of a lookup
    if {[file exists $path] && [dict exists $tables [list $path [file mtime $path] [file size $path]]]} {
        return [dict get $tables [list $path [file mtime $path] [file size $path]]]
    }
    sizes::kit $kitname
    if {![file exists $path]} {
        error "kit $kitname has no wiring table $path (make wiring writes it)"
    }
    return [load $path]
}

# Reads a table into a dict: kit, stamp (path, time and size of the file), and rows, a list of dicts of net,
# partner, basis, coefficients (fF: the constant, then one for each slot that the basis fills) and ranges
# ({slot least greatest} of each filled slot)
proc wiring::load {path} {
    variable tables
    variable nodes
    variable features
    if {![file readable $path]} {
        error "wiring table $path: not found"
    }
    set key [list $path [file mtime $path] [file size $path]]
    if {[dict exists $tables $key]} {
        return [dict get $tables $key]
    }
    set channel [open $path]
    set lines [::split [string trimright [read $channel] \n] \n]
    close $channel
    if {![regexp {^# make wiring wrote this table} [lindex $lines 0]]} {
        error "wiring table $path: the first line does not say that make wiring wrote it"
    }
    if {![regexp {^# end ([0-9]+) rows$} [lindex $lines end] -> count]} {
        error "wiring table $path: no end line, the table is cut"
    }
    set columns [table_columns]
    set header [dict create]
    set rows {}
    set seen [dict create]
    foreach line [lrange $lines 1 end-1] {
        if {[regexp {^# (kit|features|columns) (.+)$} $line -> name value]} {
            dict set header $name $value
            continue
        }
        if {[regexp {^# dropped (\S+) (\S+) [0-9.]+$} $line -> net partner]} {
            dict set seen [list $net $partner] dropped
            continue
        }
        if {[string index $line 0] eq "#"} continue
        set row [table_row_read $path $line]
        set pair [list [dict get $row net] [dict get $row partner]]
        if {[dict exists $seen $pair]} {
            error "wiring table $path: the pair [join $pair -] is given twice"
        }
        dict set seen $pair row
        lappend rows $row
    }
    if {[llength $rows] != $count} {
        error "wiring table $path: [llength $rows] rows against an end line of $count, the table is cut"
    }
    if {![dict exists $header features] || [dict get $header features] ne $features} {
        set found [expr {[dict exists $header features] ? [dict get $header features] : "missing"}]
        error "wiring table $path: features $found, expected $features"
    }
    if {![dict exists $header columns] || [dict get $header columns] ne $columns} {
        error "wiring table $path: columns are not $columns"
    }
    if {![dict exists $header kit]} {
        error "wiring table $path: no kit in the header"
    }
    foreach pair [table_pairs] {
        if {![dict exists $seen $pair]} {
            error "wiring table $path: no row for [join $pair -], and it is not listed as dropped"
        }
    }
    set table [dict create kit [dict get $header kit] rows $rows stamp $key]
    dict set tables $key $table
    return $table
}

# One row of a table, checked: a pair of the table, a basis that the pair has, coefficients of zero or above in
# the slots that the basis fills and "-" in the others, and a range least:greatest for each filled slot
proc wiring::table_row_read {path line} {
    variable features
    set values [::split $line \t]
    lassign $values net partner basis
    set count [expr {2 * [llength $features]}]
    if {[llength $values] != [llength [table_columns]] || [list $net $partner] ni [table_pairs]
            || $basis ni [bases $net $partner]} {
        error "wiring table $path: can't read the row '$line'"
    }
    set pair $net-$partner
    set coefficients {}
    set ranges {}
    foreach coefficient [lrange $values 3 [expr {3 + $count}]] {
        if {$coefficient ne "-" && (![string is double -strict $coefficient] || $coefficient < 0)} {
            error "wiring table $path: coefficient '$coefficient' of $pair is not a number of zero or above"
        }
    }
    if {[lindex $values 3] eq "-"} {
        error "wiring table $path: $pair has no constant"
    }
    lappend coefficients [lindex $values 3]
    for {set slot 0} {$slot < $count} {incr slot} {
        set coefficient [lindex $values [expr {4 + $slot}]]
        set range [lindex $values [expr {6 + $count + $slot}]]
        set filled [expr {$basis ni {net partner} || ($basis eq "net") == ($slot < [llength $features])}]
        if {!$filled} {
            if {$coefficient ne "-" || $range ne "-"} {
                set label [slot_label $net $partner $basis $slot]
                error "wiring table $path: basis $basis of $pair leaves $label out, so its columns must be '-'"
            }
            continue
        }
        if {$coefficient eq "-"} {
            error "wiring table $path: basis $basis of $pair fills [slot_label $net $partner $basis $slot], but its coefficient is '-'"
        }
        lappend coefficients $coefficient
        if {![regexp {^([^:]+):([^:]+)$} $range -> least greatest]
                || ![string is double -strict $least] || ![string is double -strict $greatest] || $least > $greatest} {
            error "wiring table $path: range '$range' of [slot_label $net $partner $basis $slot] in $pair is not least:greatest"
        }
        lappend ranges [list $slot $least $greatest]
    }
    foreach value [lrange $values [expr {4 + $count}] [expr {5 + $count}]] {
        if {![string is double -strict $value]} {
            error "wiring table $path: residual '$value' of $pair is not a number"
        }
    }
    return [dict create net $net partner $partner basis $basis coefficients $coefficients ranges $ranges]
}

# READER
# Wiring of every row of the table on the sizes (a dict of sizes::read), as a list of {net partner farads}
# Each row's slots must lie in the range that it was fitted over, within wiring::tolerance.
proc wiring::evaluate {kitname sizes} {
    variable tolerance
    variable features
    variable units
    variable evaluated
    # A kit with no layout yet borrows another kit's rows, whatever its sizes
    if {[dict exists $sizes kit wiring_borrowed] && [dict get $sizes kit name] eq $kitname} {
        return [borrowed [dict get $sizes kit]]
    }
    set table [table $kitname]
    if {[dict get $table kit] ne $kitname} {
        error "the wiring table of $kitname is written for kit [dict get $table kit]"
    }
    if {[dict exists $sizes kit name] && [dict get $sizes kit name] ne $kitname} {
        error "the sizes are for kit [dict get $sizes kit name], not $kitname"
    }
    # The engine asks for node after node of one design, so the last design's rows are kept
    set key [list $kitname [dict get $table stamp] [dict get $sizes devices]]
    if {[info exists evaluated] && [lindex $evaluated 0] eq $key} {
        return [lindex $evaluated 1]
    }
    set features_of [all_features $sizes]
    set result {}
    foreach row [dict get $table rows] {
        dict with row {}
        set slots [slot_values $sizes $net $partner $basis $features_of]
        set total [lindex $coefficients 0]
        foreach range $ranges coefficient [lrange $coefficients 1 end] {
            lassign $range slot least greatest
            set value [lindex $slots $slot]
            if {$value < $least - $tolerance || $value > $greatest + $tolerance} {
                set unit [dict get $units [lindex $features [expr {$slot % [llength $features]}]]]
                set unit [expr {$unit eq "" ? "" : " $unit"}]
                error "wiring of $net-$partner: [slot_label $net $partner $basis $slot] is [format %.4f $value]$unit,\
                    outside the fitted range $least to $greatest$unit of the table's variants (tolerance $tolerance)"
            }
            set total [expr {$total + $coefficient * $value}]
        }
        lappend result [list $net $partner [expr {1e-15 * $total}]]
    }
    set evaluated [list $key $result]
    return $result
}

# Wiring between each pair of nets in farads, as {net partner farads}, each pair once; the partner is a supply
# or a later node
proc wiring::couplings {kitname sizes} {
    return [evaluate $kitname $sizes]
}

# Wiring capacitance of a node in farads: the sum of its rows
proc wiring::capacitance {kitname sizes node} {
    variable nodes
    if {$node ni $nodes} {
        error "node $node is not in the wiring model (nodes: $nodes)"
    }
    set total 0.0
    foreach row [evaluate $kitname $sizes] {
        lassign $row net partner farads
        if {$node eq $net || $node eq $partner} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# GRID AGAINST TABLE
# Each filled slot of each row over the search grid against its fitted range
proc wiring::grid_report {kitname} {
    variable tolerance
    set rows [dict get [table $kitname] rows]
    set extremes [grid_extremes [sizes::kit $kitname] [lmap row $rows {dict with row {list $net $partner $basis}}]]
    set lines [list "pair basis slot grid_least grid_greatest fitted_least fitted_greatest covered"]
    foreach row $rows slots $extremes {
        dict with row {}
        foreach range $ranges {
            lassign $range slot fitted_least fitted_greatest
            lassign [lindex $slots $slot] least greatest
            set covered [expr {$least >= $fitted_least - $tolerance && $greatest <= $fitted_greatest + $tolerance ? "yes" : "no"}]
            lappend lines [format "%s-%s %s {%s} %.4f %.4f %s %s %s" $net $partner $basis \
                [slot_label $net $partner $basis $slot] $least $greatest $fitted_least $fitted_greatest $covered]
        }
    }
    return [join $lines \n]
}
