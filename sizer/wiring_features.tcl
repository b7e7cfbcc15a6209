# Size features of each node of the drawn cell, and their extremes over the engine's search grid

# FEATURES
# Finger pitch of a device, as the kit's generator draws it: the gate, a contact and its gap on each side
proc wiring::pitch {kit l} {
    if {![dict exists $kit layout_rules]} {
        error "kit [dict get $kit name] has no layout rules for the finger pitch"
    }
    set rules [dict get $kit layout_rules]
    return [expr {$l + 2 * [dict get $rules gate_to_diffcont] + [dict get $rules contact]}]
}

# Pieces of the drawn cell on a node, as {device strips gate_groups fingers}
# strips counts the source and drain strips on the node and gate_groups the gate bars, each with its stub to a
# channel; fingers counts the gate fingers of the devices that touch the node. The counts follow the layout
# generator: sources at even columns and drains between fingers, the tail in two halves, and input and boost units
# of two fingers in rows that share each source strip between neighbouring units.
proc wiring::pieces {devices node} {
    variable mirror
    if {[dict exists $mirror $node]} {
        set node [dict get $mirror $node]
    }
    foreach name {tail input boost latch_n latch_p reset_latch reset_drain inverter_n inverter_p} {
        set units($name) [dict get $devices $name units]
        set fingers($name) [expr {$units($name) * [dict get $devices $name fingers]}]
        set drains($name) [expr {$units($name) * (([dict get $devices $name fingers] + 1) / 2)}]
        set sources($name) [expr {$units($name) * ([dict get $devices $name fingers] / 2 + 1)}]
    }
    set half_tail [expr {$fingers(tail) / 2}]
    switch -- $node {
        DP {
            return [list \
                [list input $units(input) 0 $fingers(input)] \
                [list boost $units(boost) 0 $fingers(boost)] \
                [list latch_n $sources(latch_n) 0 $fingers(latch_n)] \
                [list reset_drain $drains(reset_drain) 0 $fingers(reset_drain)]]
        }
        LP {
            return [list \
                [list latch_n $drains(latch_n) 0 $fingers(latch_n)] \
                [list latch_n 0 $units(latch_n) $fingers(latch_n)] \
                [list latch_p $drains(latch_p) 0 $fingers(latch_p)] \
                [list latch_p 0 $units(latch_p) $fingers(latch_p)] \
                [list reset_latch $drains(reset_latch) 0 $fingers(reset_latch)] \
                [list inverter_n 0 $units(inverter_n) $fingers(inverter_n)] \
                [list inverter_p 0 $units(inverter_p) $fingers(inverter_p)]]
        }
        OUTP {
            return [list \
                [list inverter_n $drains(inverter_n) 0 $fingers(inverter_n)] \
                [list inverter_p $drains(inverter_p) 0 $fingers(inverter_p)]]
        }
        TAIL {
            # Each of the two input rows ends in a source strip of its own
            set units_both [expr {2 * ($units(input) + $units(boost))}]
            return [list \
                [list tail [expr {2 * (($half_tail + 1) / 2)}] 0 $fingers(tail)] \
                [list input [expr {$units_both + 2}] 0 [expr {2 * ($fingers(input) + $fingers(boost))}]]]
        }
        CLK {
            return [list \
                [list tail 0 2 $fingers(tail)] \
                [list boost 0 [expr {2 * $units(boost)}] [expr {2 * $fingers(boost)}]] \
                [list reset_latch 0 [expr {2 * $units(reset_latch)}] [expr {2 * $fingers(reset_latch)}]] \
                [list reset_drain 0 [expr {2 * $units(reset_drain)}] [expr {2 * $fingers(reset_drain)}]]]
        }
        INP {
            return [list [list input 0 $units(input) $fingers(input)]]
        }
    }
    error "node $node is not in the wiring model (nodes: $wiring::nodes)"
}

# Size features of a node, as a dict
# strips (um): summed width of the node's source and drain strips, whose local interconnect runs beside the gates.
# stubs: the node's strips and gate bars, each with a metal1 stub and a via1 to its channel track.
# length (um): fingers times pitch of the devices on the node, the length of row that its tracks and gate bars span.
proc wiring::features {sizes node} {
    variable nodes
    if {$node ni $nodes} {
        error "node $node is not in the wiring model (nodes: $nodes)"
    }
    if {![dict exists $sizes devices] || ![dict exists $sizes kit]} {
        error "wiring: [string range $sizes 0 60] is not a sizes dict of sizes::read"
    }
    set kit [dict get $sizes kit]
    set devices [dict get $sizes devices]
    set strips 0.0
    set stubs 0
    set length 0.0
    foreach piece [pieces $devices $node] {
        lassign $piece device count gates fingers
        set strips [expr {$strips + $count * [dict get $devices $device w]}]
        incr stubs [expr {$count + $gates}]
        set length [expr {$length + $fingers * [pitch $kit [dict get $devices $device l]]}]
    }
    return [dict create strips $strips stubs $stubs length $length]
}

# Features of every node, node to feature to value
proc wiring::all_features {sizes} {
    variable nodes
    set result [dict create]
    foreach node $nodes {
        dict set result $node [features $sizes $node]
    }
    return $result
}

# PAIRS
# Features of a net split by device: the pieces on devices that also have a drain, gate or source on the partner
# (shared), and the other pieces. A right-half pair is taken as the left-half pair it mirrors. Returns
# {shared other}, each a list of the values of wiring::features.
proc wiring::split_features {sizes net partner} {
    variable features
    variable mirror
    if {[dict exists $mirror $net]} {
        set swap [concat $mirror [lreverse $mirror]]
        set net [dict get $swap $net]
        set partner [expr {[dict exists $swap $partner] ? [dict get $swap $partner] : $partner}]
    }
    set kinds {}
    foreach {instance kind nets} [netlist::instances boosted] {
        if {$net in [lrange $nets 0 2] && $partner in [lrange $nets 0 2]} {
            lappend kinds $kind
        }
    }
    set kit [dict get $sizes kit]
    set devices [dict get $sizes devices]
    set shared {0.0 0 0.0}
    set other {0.0 0 0.0}
    foreach piece [pieces $devices $net] {
        lassign $piece device count gates fingers
        set values [list [expr {$count * [dict get $devices $device w]}] [expr {$count + $gates}] \
            [expr {$fingers * [pitch $kit [dict get $devices $device l]]}]]
        set group [expr {$device in $kinds ? "shared" : "other"}]
        set $group [lmap sum [set $group] value $values {expr {$sum + $value}}]
    }
    return [list $shared $other]
}

# Bases that a row may fit on. net: the net's features in the first slots; partner: the partner's in the second;
# both: the net's in the first and the partner's in the second; net_split and partner_split: that net's features
# on devices shared with the other net in the first slots and on its other devices in the second. A supply has
# no features of its own.
proc wiring::bases {net partner} {
    variable supplies
    return [expr {$partner in $supplies ? {net net_split} : {net partner both net_split partner_split}}]
}

# Values of the six feature slots of a row on the sizes, "-" in a slot that its basis leaves empty
proc wiring::slot_values {sizes net partner basis {features_of ""}} {
    variable features
    if {$features_of eq ""} {
        set features_of [all_features $sizes]
    }
    set empty [lrepeat [llength $features] -]
    set of_net [lmap feature $features {dict get $features_of $net $feature}]
    switch -- $basis {
        net { return [concat $of_net $empty] }
        partner { return [concat $empty [lmap feature $features {dict get $features_of $partner $feature}]] }
        both { return [concat $of_net [lmap feature $features {dict get $features_of $partner $feature}]] }
        net_split { return [concat {*}[split_features $sizes $net $partner]] }
        partner_split { return [concat {*}[split_features $sizes $partner $net]] }
    }
    error "basis $basis of [join [list $net $partner] -] is not one of net, partner, both, net_split, partner_split"
}

# SEARCH GRID
# Least and greatest value of every slot of every row over the engine's search grid: every combination of the
# stages' alternatives on kit(search_start). A slot is a sum of terms of one device each, and no two axes set the
# same device, so each extreme is the start's value plus the least or greatest change that each axis makes alone;
# the design that takes each axis's extreme alternative is built and checked against that sum. Rows are
# {net partner basis} and the kit a dict of sizes::kit; returns for each row a list of six slots, each "-" or
# {least greatest least_devices greatest_devices}.
proc wiring::grid_extremes {kit rows} {
    set kitname [dict get $kit name]
    foreach key {search_start search_stages} {
        if {![dict exists $kit $key]} {
            error "kit $kitname has no $key in its SEARCH GRID"
        }
    }
    set start [dict get $kit search_start]
    set axes {}
    foreach {stage keep stage_axes} [dict get $kit search_stages] {
        lappend axes {*}$stage_axes
    }
    set owner [dict create]
    foreach axis $axes {
        foreach device [lsort -unique [concat {*}[lmap alternative $axis {dict keys $alternative}]]] {
            if {[dict exists $owner $device]} {
                error "two axes of the search grid of $kitname set $device, so its features do not add by axis"
            }
            dict set owner $device $axis
        }
    }
    set result {}
    foreach row $rows {
        lassign $row net partner basis
        set values_of [list apply {{kit net partner basis devices} {
            wiring::slot_values [dict create kit $kit devices $devices] $net $partner $basis
        }} $kit $net $partner $basis]
        set base [{*}$values_of $start]
        set changes_by_axis [lmap axis $axes {
            lmap alternative $axis {list [{*}$values_of [grid_alter $start $alternative]] $alternative}
        }]
        set slots {}
        foreach value $base slot [lsearch -all $base *] {
            if {$value eq "-"} {
                lappend slots -
                continue
            }
            set least $value
            set greatest $value
            set least_devices $start
            set greatest_devices $start
            foreach changes $changes_by_axis {
                set sorted [lsort -real -index 0 [lmap change $changes {
                    list [expr {[lindex $change 0 $slot] - $value}] [lindex $change 1]
                }]]
                set least [expr {$least + [lindex $sorted 0 0]}]
                set greatest [expr {$greatest + [lindex $sorted end 0]}]
                set least_devices [grid_alter $least_devices [lindex $sorted 0 1]]
                set greatest_devices [grid_alter $greatest_devices [lindex $sorted end 1]]
            }
            foreach extreme [list $least $greatest] devices [list $least_devices $greatest_devices] {
                set found [lindex [{*}$values_of $devices] $slot]
                if {abs($found - $extreme) > 1e-6} {
                    error "grid extremes of $kitname: slot $slot of $net-$partner is $found on the design built for $extreme"
                }
            }
            lappend slots [list $least $greatest $least_devices $greatest_devices]
        }
        lappend result $slots
    }
    return $result
}

# A design with one alternative of an axis applied
proc wiring::grid_alter {devices alternative} {
    dict for {name settings} $alternative {
        if {![dict exists $devices $name]} {
            error "search grid names device $name, which the comparator has not"
        }
        dict for {key value} $settings {
            dict set devices $name $key $value
        }
    }
    return $devices
}
