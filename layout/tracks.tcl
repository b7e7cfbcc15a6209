# Channel wires and their packing on metal2 tracks

# ------------------------------------------------------------------------------------------------ TRACKS

# Wire key of a pin
# Each net of a differential pair splits at the axis into a left and a right wire, so that every wire has its mirror
# on the same track. VSS splits too, each half to its side of the guard ring.
proc layout::key_of {net x} {
    variable mirror
    if {$net eq "VSS" || [dict exists $mirror $net]} {
        return [expr {$x < 0 ? "${net}_L" : "${net}_R"}]
    }
    return $net
}

proc layout::net_of {key} {
    if {[regexp {^(.*)_[LR]$} $key - net]} { return $net }
    return $key
}

proc layout::mirror_key {key} {
    variable mirror
    if {[regexp {^(.*)_([LR])$} $key - net side]} {
        if {[dict exists $mirror $net]} { set net [dict get $mirror $net] }
        return "${net}_[expr {$side eq "L" ? "R" : "L"}]"
    }
    return $key
}

# Twist offsets from the axis
# A twist spans four tracks. The net whose left half lies on the lowest track rises on metal3 at -offset to the
# third track, crosses it on metal2 and rises at +inner to the top track; its twin is its mirror image, crossing on
# the second track. Each net then carries the same length on metal2 and on metal3 and the same count of via2, each has
# one half on the lowest track and one on the top track, and the two differ only in the track that they cross on.
proc layout::twist_inner {} {
    return [grid_up [expr {[column_half] + [rule m3_space] / 2.0}]]
}

proc layout::twist_offset {} {
    return [grid_up [expr {[twist_inner] + 2 * [column_half] + [rule m3_space]}]]
}

proc layout::wires {below above channel} {
    variable columns
    variable column_spans
    variable ring_x
    variable connections
    variable channel_index
    set index [dict get $channel_index $channel]
    set wires {}
    foreach {pins from} [list $below below $above above] {
        foreach pin $pins {
            dict set pin from $from
            dict lappend wires [key_of [dict get $pin net] [dict get $pin x]] $pin
        }
    }
    if {[dict exists $connections extra $channel]} {
        foreach key [dict get $connections extra $channel] {
            if {![dict exists $wires $key]} { dict set wires $key {} }
        }
    }
    set twisted [expr {[dict exists $connections twists $channel] ? [dict get $connections twists $channel] : {}}]
    set result {}
    dict for {key pins} $wires {
        set net [net_of $key]
        set positions {}
        if {$key eq "VSS_L"} { lappend positions [expr {-$ring_x}] }
        if {$key eq "VSS_R"} { lappend positions $ring_x }
        if {[dict exists $columns $key]} {
            lassign [dict get $column_spans $key] first last
            if {$index < $first || $index > $last} {
                error "wire $key in $channel lies outside the reach of its column"
            }
            lappend positions {*}[dict get $columns $key]
        }
        if {$net eq "BOOST_CLK"} { lappend positions {*}[dict get $columns CLK] }
        foreach twist $twisted {
            set left [lindex $twist 0]
            if {$net in [list $left [mirror_net $left]]} {
                lappend positions [expr {[string match *_L $key] ? -[twist_offset] : [twist_offset]}]
            }
        }
        # The latch block ties the PMOS sources to the n-well tap, so no channel carries VDD
        if {$net eq "VDD"} {
            error "VDD reaches channel $channel, which has no track for it"
        }
        set sources [lsort -unique [lmap pin $pins {dict get $pin from}]]
        lappend result [dict create key $key net $net pins $pins positions $positions from $sources]
    }
    return $result
}

proc layout::mirror_net {net} {
    variable mirror
    return [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}]
}

proc layout::net_rank {key} {
    set order {VSS_L VSS_R VDD TAIL DP DN INP INN CLK BOOST_CLK LP LN OUTP OUTN}
    set i [lsearch -exact $order $key]
    if {$i < 0} { set i [lsearch -exact $order [net_of $key]] }
    return [expr {$i < 0 ? 99 : $i}]
}

# Wire extent
proc layout::wire_span {wire places} {
    set positions [dict get $wire positions]
    foreach pin [dict get $wire pins] {
        if {[dict get $pin kind] eq "gate" && ![dict exists $places [dict get $pin id]]} {
            lappend positions [dict get $pin left] [dict get $pin right]
        } elseif {[dict get $pin kind] eq "gate"} {
            lappend positions [dict get $places [dict get $pin id]]
        } else {
            lappend positions [dict get $pin x]
        }
    }
    set end [track_end]
    return [list [expr {[tcl::mathfunc::min {*}$positions] - $end}] [expr {[tcl::mathfunc::max {*}$positions] + $end}]]
}

# Track units
# A unit is a wire and its mirror on one track, or a twist: two mirrored pairs on tracks three apart, with the two
# crossings on the tracks between them. The level whose pins come more from below takes the lower track.
proc layout::units {wires twisted} {
    set by_key {}
    foreach wire $wires {
        dict set by_key [dict get $wire key] $wire
    }
    set units {}
    set done {}
    set offset [twist_offset]
    set box [list [expr {-$offset - [track_end]}] [expr {$offset + [track_end]}]]
    foreach twist $twisted {
        set left [lindex $twist 0]
        set right [mirror_net $left]
        set levels {}
        foreach pair [list [list ${left}_L ${right}_R] [list ${left}_R ${right}_L]] {
            set score 0
            foreach key $pair {
                if {![dict exists $by_key $key]} {
                    error "the twist of $left has no wire $key"
                }
                foreach pin [dict get $by_key $key pins] {
                    incr score [expr {[dict get $pin from] eq "below" ? 1 : -1}]
                }
                lappend done $key
            }
            lappend levels [list $score $pair]
        }
        lassign [lmap level [lsort -integer -decreasing -index 0 $levels] {lindex $level 1}] lower upper
        set levels [list $lower {} {} $upper]
        lappend units [dict create name $left levels $levels twist 1 box $box]
    }
    dict for {key wire} $by_key {
        if {$key in $done} continue
        set other [mirror_key $key]
        set pair [list $key]
        if {$other ne $key && [dict exists $by_key $other]} { lappend pair $other }
        lappend done {*}$pair
        lappend units [dict create name $key levels [list $pair] twist 0 box {}]
    }
    set result {}
    foreach unit $units {
        set sources {}
        foreach level [dict get $unit levels] {
            foreach key $level { lappend sources {*}[dict get $by_key $key from] }
        }
        set sources [lsort -unique $sources]
        dict set unit class [expr {$sources eq "below" ? 0 : ($sources eq "above" ? 2 : 1)}]
        lappend result $unit
    }
    return $result
}

# Tracks
# Units fed from below lie lowest and those fed from above highest, so that stubs of the two sides seldom overlap.
# Twists keep two tracks apart, for the spacing of their metal3.
proc layout::pack {wires units order} {
    set by_key {}
    foreach wire $wires { dict set by_key [dict get $wire key] $wire }
    set tracks {}
    set twist_tracks {}
    set assignment {}
    set space [rule m2_space]
    foreach class {0 1 2} {
        set list [lsearch -all -inline -index 0 -exact [lmap unit $units {list [dict get $unit class] $unit}] $class]
        set list [lmap item $list {lindex $item 1}]
        if {![llength $list]} continue
        if {$class == 1} {
            set list [lmap name $order {
                set found {}
                foreach unit $list { if {[dict get $unit name] eq $name} { set found $unit } }
                set found
            }]
        } else {
            set list [lsort -command [list apply {{a b} {
                expr {[layout::net_rank [dict get $a name]] - [layout::net_rank [dict get $b name]]}
            }}] $list]
        }
        set first [llength $tracks]
        foreach unit $list {
            set need {}
            foreach level [dict get $unit levels] {
                set spans [lmap key $level {wire_span [dict get $by_key $key] {}}]
                if {[dict get $unit twist]} { lappend spans [dict get $unit box] }
                lappend need $spans
            }
            for {set t $first} {1} {incr t} {
                set fits 1
                # Metal3 of two twists keeps a free track between them
                if {[dict get $unit twist]} {
                    foreach other $twist_tracks {
                        if {abs($other - $t) < 5} { set fits 0 }
                    }
                }
                # Tracks beside a twist stay clear within its box, so that its crossings see only its own pair
                if {[dict get $unit twist]} {
                    foreach neighbour [list [expr {$t - 1}] [expr {$t + [llength $need]}]] {
                        if {$neighbour < 0 || $neighbour >= [llength $tracks]} continue
                        lassign [dict get $unit box] x1 x2
                        foreach taken [lindex $tracks $neighbour] {
                            lassign $taken left right
                            if {$x1 < $right + $space && $left < $x2 + $space} { set fits 0 }
                        }
                    }
                    if {$t < 1} { set fits 0 }
                }
                set i 0
                foreach spans $need {
                    foreach span $spans {
                        lassign $span x1 x2
                        foreach taken [expr {$t + $i < [llength $tracks] ? [lindex $tracks [expr {$t + $i}]] : {}}] {
                            lassign $taken left right
                            if {$x1 < $right + $space && $left < $x2 + $space} { set fits 0 }
                        }
                    }
                    incr i
                }
                if {$fits} break
            }
            set i 0
            foreach spans $need level [dict get $unit levels] {
                while {[llength $tracks] <= $t + $i} { lappend tracks {} }
                lset tracks [expr {$t + $i}] [concat [lindex $tracks [expr {$t + $i}]] $spans]
                foreach key $level { dict set assignment $key [expr {$t + $i}] }
                incr i
            }
            if {[dict get $unit twist]} {
                lappend twist_tracks $t
                foreach neighbour [list [expr {$t - 1}] [expr {$t + [llength $need]}]] {
                    while {[llength $tracks] <= $neighbour} { lappend tracks {} }
                    lset tracks $neighbour [concat [lindex $tracks $neighbour] [list [dict get $unit box]]]
                }
            }
        }
    }
    return [list [llength $tracks] $assignment]
}

proc layout::permutations {list} {
    if {[llength $list] <= 1} { return [list $list] }
    set result {}
    foreach item $list {
        set rest [lsearch -all -inline -not -exact $list $item]
        foreach tail [permutations $rest] {
            lappend result [concat [list $item] $tail]
        }
    }
    return $result
}
