# Metal3 columns and twists that join the channels

# ------------------------------------------------------------------------------------------------ COLUMNS

# Columns and twists
# A half of a differential net that lies in several channels joins them with a metal3 column, and the two halves of
# a net join through twists at the axis. A twist goes into every channel that holds both halves, and into one more
# channel where a column meets the other half if the halves are still apart. Self-symmetric nets have a column on
# each side of the axis.
proc layout::plan_connections {channel_keys} {
    variable mirror
    set names [dict keys $channel_keys]
    set present {}
    set i 0
    dict for {channel keys} $channel_keys {
        foreach key $keys { dict lappend present $key $i }
        incr i
    }
    set spans {}
    set twists {}
    set extra {}
    dict for {key list} $present {
        if {$key in {VSS_L VSS_R VDD BOOST_CLK} || [regexp {_[LR]$} $key]} continue
        set list [lsort -integer -unique $list]
        if {[llength $list] > 1} { dict set spans $key [list [lindex $list 0] [lindex $list end]] }
    }
    foreach net {DP LP OUTP INP} {
        set other [dict get $mirror $net]
        set found {}
        foreach side {L R} {
            dict set found $side [expr {[dict exists $present ${net}_$side] ? [lsort -integer -unique [dict get $present ${net}_$side]] : {}}]
        }
        set groups {}
        foreach side {L R} {
            foreach c [dict get $found $side] { lappend groups [list $side$c] }
        }
        set joined {}
        # Twists where both halves lie
        foreach c [dict get $found L] {
            if {$c in [dict get $found R]} {
                dict lappend twists [lindex $names $c] [list $net]
                lappend joined [list L$c R$c]
            }
        }
        set groups [merge $groups $joined]
        # Columns of halves still apart
        set reach {}
        foreach side {L R} {
            set list [dict get $found $side]
            dict set reach $side $list
            if {[llength $list] < 2} continue
            set nodes [lmap c $list {set c $side$c}]
            if {[llength [lsort -unique [lmap node $nodes {group_of $groups $node}]]] > 1} {
                set first [lindex $list 0]
                set last [lindex $list end]
                dict set spans ${net}_$side [list $first $last]
                dict set spans [mirror_key ${net}_$side] [list $first $last]
                set groups [merge $groups [list $nodes]]
                set range {}
                for {set c $first} {$c <= $last} {incr c} { lappend range $c }
                dict set reach $side $range
            }
        }
        # One more twist where a column meets the other half
        set nodes [concat [lmap c [dict get $found L] {set c L$c}] [lmap c [dict get $found R] {set c R$c}]]
        if {[llength $nodes] && [llength [lsort -unique [lmap node $nodes {group_of $groups $node}]]] > 1} {
            set placed 0
            foreach {side far} {L R R L} {
                foreach c [dict get $reach $side] {
                    if {$c ni [dict get $found $side] && $c in [dict get $found $far]} {
                        dict lappend twists [lindex $names $c] [list $net]
                        dict lappend extra [lindex $names $c] ${net}_$side [mirror_key ${net}_$side]
                        set placed 1
                        break
                    }
                }
                if {$placed} break
            }
            if {!$placed} {
                error "the two halves of $net and $other meet in no channel where they could twist"
            }
        }
    }
    return [dict create spans $spans twists $twists extra $extra]
}

# Groups of nodes, merged
proc layout::merge {groups joins} {
    foreach join $joins {
        set merged {}
        set rest {}
        foreach group $groups {
            set hit 0
            foreach node $join { if {$node in $group} { set hit 1 } }
            if {$hit} { lappend merged {*}$group } else { lappend rest $group }
        }
        set groups [concat $rest [list [lsort -unique $merged]]]
    }
    return $groups
}

proc layout::group_of {groups node} {
    set i 0
    foreach group $groups {
        if {$node in $group} { return $i }
        incr i
    }
    return -1
}

# Metal3 columns
# A key and its mirror take one slot on each side, and keys whose channel ranges do not overlap share a slot. The
# first slot keeps twist_gap from the metal3 of the twists, wider than the metal3 spacing, because only one net of a
# twisted pair crosses on metal3 and what it couples to a column is unmatched; it holds one key only, since a second
# key there meets the twists of other channels. CLK takes the outermost slot, away from the columns of the nets that
# swing against it.
proc layout::assign_columns {spans} {
    set pitch [expr {2 * [column_half] + [rule m3_space] + [margin column_gap]}]
    set first [grid_up [expr {max($pitch, [twist_offset] + 2 * [column_half] + max([rule m3_space], [margin twist_gap]))}]]
    set columns {}
    set slots {}
    set keys [lsort -command [list apply {{a b} {expr {[layout::net_rank $a] - [layout::net_rank $b]}}}] [dict keys $spans]]
    set keys [concat [lsearch -all -inline -not -exact $keys CLK] [lsearch -all -inline -exact $keys CLK]]
    foreach key $keys {
        if {[dict exists $columns $key]} continue
        lassign [dict get $spans $key] low high
        set k 0
        foreach slot $slots {
            set free 1
            foreach taken $slot {
                lassign $taken taken_low taken_high
                if {$low <= $taken_high && $taken_low <= $high} { set free 0 }
            }
            if {$free && $key ne "CLK" && $k > 0} break
            incr k
        }
        if {$k == [llength $slots]} { lappend slots {} }
        lset slots $k [concat [lindex $slots $k] [list [list $low $high]]]
        set x [on_grid [expr {$first + $k * $pitch}]]
        set other [mirror_key $key]
        if {$other eq $key} {
            dict set columns $key [list -$x $x]
        } else {
            set sign [expr {[string match *_L $key] ? -1 : 1}]
            dict set columns $key [on_grid [expr {$sign * $x}]]
            dict set columns $other [on_grid [expr {-$sign * $x}]]
        }
    }
    return $columns
}
