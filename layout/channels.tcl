# Channel routing of the metal1 stubs, and the drawing of each channel

# ------------------------------------------------------------------------------------------------ CHANNELS

# Stub box
proc layout::stub_box {x from track_y y_bottom y_top} {
    lassign [via1_m1_half] via_half_x via_half_y
    if {$from eq "below"} {
        return [list [expr {$x - $via_half_x}] $y_bottom [expr {$x + $via_half_x}] [expr {$track_y + $via_half_y}]]
    }
    return [list [expr {$x - $via_half_x}] [expr {$track_y - $via_half_y}] [expr {$x + $via_half_x}] $y_top]
}

proc layout::too_close {a b} {
    lassign $a a_left a_bottom a_right a_top
    lassign $b b_left b_bottom b_right b_top
    set space [rule m1_space]
    return [expr {$a_left < $b_right + $space - 1e-9 && $b_left < $a_right + $space - 1e-9 && $a_bottom < $b_top + $space - 1e-9 && $b_bottom < $a_top + $space - 1e-9}]
}

# Channel routing
proc layout::route {name below above y_bottom} {
    variable connections
    set id 0
    foreach listvar {below above} {
        set list {}
        foreach pin [set $listvar] {
            dict set pin id [incr id]
            lappend list $pin
        }
        set $listvar $list
    }
    set pins {}
    foreach pin [concat $below $above] {
        dict set pins [dict get $pin id] $pin
    }
    set wires [wires $below $above $name]
    set twisted [expr {[dict exists $connections twists $name] ? [dict get $connections twists $name] : {}}]
    set units [units $wires $twisted]
    # Pins of twisted pairs
    set twist_keys {}
    foreach twist $twisted {
        set left [lindex $twist 0]
        lappend twist_keys ${left}_L ${left}_R [mirror_net $left]_L [mirror_net $left]_R
    }
    # Stubs of a twisted pair keep the metal2 spacing from their mirror images on the same track
    set offset [grid_up [expr {[track_end] + [rule m2_space] / 2.0}]]
    set both {}
    foreach unit $units {
        if {[dict get $unit class] == 1} { lappend both [dict get $unit name] }
    }
    set both [lsort -command [list apply {{a b} {expr {[layout::net_rank $a] - [layout::net_rank $b]}}}] $both]
    set pitch [track_pitch]
    set inset [track_inset]
    set failures {}
    foreach order [lrange [permutations $both] 0 23] {
        lassign [pack $wires $units $order] count assignment
        set levels {}
        for {set t 0} {$t < $count} {incr t} {
            lappend levels [expr {$y_bottom + $inset + $t * $pitch}]
        }
        set y_top [expr {$y_bottom + 2 * $inset + max(0, $count - 1) * $pitch}]
        set boxes {}
        set stubs {}
        set places {}
        set trouble {}
        # Pins with their tracks
        set waiting {}
        foreach wire $wires {
            set track_y [lindex $levels [dict get $assignment [dict get $wire key]]]
            foreach pin [dict get $wire pins] {
                lappend waiting [dict merge $pin [dict create track_y $track_y key [dict get $wire key]]]
            }
        }
        # Source and drain stubs
        foreach pin $waiting {
            if {[dict get $pin kind] ne "strip"} continue
            set x [dict get $pin x]
            if {![clear $boxes [dict get $pin net] [pin_box $pin $x $y_bottom $y_top]]} {
                lappend trouble "[dict get $pin net] of [dict get $pin device] at x [format %.3f $x]"
            }
            if {[dict get $pin key] in $twist_keys && abs($x) < $offset - 1e-6} {
                lappend trouble "[dict get $pin net] of [dict get $pin device] at x [format %.3f $x] inside its twist"
            }
            lappend boxes [list [dict get $pin net] [pin_box $pin $x $y_bottom $y_top]]
            dict set places [dict get $pin id] $x
            lappend stubs [list [dict get $pin net] $x [dict get $pin from] [dict get $pin track_y] [dict get $pin id]]
        }
        # Gate stubs, mirrored pairs together
        set gates [lsearch -all -inline -index 1 -exact [lmap pin $waiting {list $pin [dict get $pin kind]}] gate]
        set gates [lmap item $gates {lindex $item 0}]
        foreach pin $gates {
            if {[dict exists $places [dict get $pin id]]} continue
            set partner ""
            foreach other $gates {
                if {[dict get $other id] != [dict get $pin id] && ![dict exists $places [dict get $other id]] && [mirror_of $pin $other]} {
                    set partner $other
                    break
                }
            }
            set chosen ""
            set together 0
            foreach x [candidates $pin] {
                if {[dict get $pin key] in $twist_keys && abs($x) < $offset - 1e-6} continue
                set box [pin_box $pin $x $y_bottom $y_top]
                if {![clear $boxes [dict get $pin net] $box]} continue
                if {$partner ne ""} {
                    set mate [pin_box $partner [expr {-$x}] $y_bottom $y_top]
                    if {[clear $boxes [dict get $partner net] $mate] && [clear [list [list [dict get $pin net] $box]] [dict get $partner net] $mate]} {
                        set chosen $x
                        set together 1
                        break
                    }
                } else {
                    set chosen $x
                    break
                }
            }
            if {$chosen eq ""} {
                lappend trouble "[dict get $pin net] of [dict get $pin device] at x [format %.3f [dict get $pin x]]"
                set chosen [lindex [candidates $pin] 0]
            }
            set placing [list $pin $chosen]
            if {$together} { lappend placing $partner [expr {-$chosen}] }
            foreach {one x} $placing {
                lappend boxes [list [dict get $one net] [pin_box $one $x $y_bottom $y_top]]
                dict set places [dict get $one id] $x
                lappend stubs [list [dict get $one net] $x [dict get $one from] [dict get $one track_y] [dict get $one id]]
            }
        }
        if {![llength $trouble]} {
            return [dict create name $name wires $wires assignment $assignment levels $levels y_bottom $y_bottom y_top $y_top \
                stubs $stubs places $places pins $pins first_above [expr {[llength $below] + 1}] twists $twisted]
        }
        lappend failures "order {$order}: [join $trouble {; }]"
    }
    error "channel $name: the metal1 stubs of different nets come too close, or a mirrored pair of gate stubs finds no mirrored places, whatever the track order: [join $failures { / }]"
}

proc layout::pin_box {pin x y_bottom y_top} {
    return [stub_box $x [dict get $pin from] [dict get $pin track_y] $y_bottom $y_top]
}

# Spacing to other nets' stubs
proc layout::clear {boxes net box} {
    foreach other $boxes {
        lassign $other other_net other_box
        if {$other_net ne $net && [too_close $box $other_box]} { return 0 }
    }
    return 1
}

# Mirror-image gate pins
proc layout::mirror_of {a b} {
    variable mirror
    if {[dict get $b net] ni [list [dict get $a net] [string map $mirror [dict get $a net]]]} { return 0 }
    if {[dict get $a from] ne [dict get $b from]} { return 0 }
    return [expr {abs([dict get $a left] + [dict get $b right]) < 0.011 && abs([dict get $a right] + [dict get $b left]) < 0.011}]
}

# Gate stub places along the bar
proc layout::candidates {pin} {
    variable grid
    set left [dict get $pin left]
    set right [dict get $pin right]
    set middle [on_grid [expr {($left + $right) / 2.0}]]
    set step [expr {10 * $grid}]
    set out [expr {$middle < 0 ? -1 : 1}]
    set result [list $middle]
    for {set k 1} {$k * $step <= ($right - $left) / 2.0 + 1e-9} {incr k} {
        foreach direction [list $out [expr {-$out}]] {
            set x [expr {$middle + $direction * $k * $step}]
            if {$x >= $left - 1e-9 && $x <= $right + 1e-9} { lappend result [on_grid $x] }
        }
    }
    return $result
}

# Channel drawing
proc layout::draw_channel {plan} {
    variable columns
    variable ring_x
    set half [track_half]
    # Close stubs of one net share their pads
    # Two via1 pads closer than the metal1 spacing become one bar, and its via1s keep the via spacing. Each side is
    # taken from the axis out, so that the two sides choose alike.
    set groups {}
    foreach stub [dict get $plan stubs] {
        lassign $stub net x from track_y id
        set pin_y [dict get $plan pins $id y]
        m1_stub $x $pin_y $track_y
        dict lappend groups [list $net $track_y] $x
    }
    lassign [via1_m1_half] via_half_x via_half_y
    set join [expr {2 * $via_half_x + [rule m1_space]}]
    set via_pitch [expr {[rule via1] + [rule via1_space]}]
    dict for {key positions} $groups {
        lassign $key net track_y
        set sorted [lsort -real -unique $positions]
        set right [lmap x $sorted {expr {$x >= -1e-6 ? $x : [continue]}}]
        set left [lreverse [lmap x $sorted {expr {$x < -1e-6 ? $x : [continue]}}]]
        set centre [expr {[llength $right] && abs([lindex $right 0]) < 1e-6}]
        foreach side [list $right $left] {
            set last [expr {$centre ? 0.0 : ""}]
            set previous $last
            foreach x $side {
                if {$previous ne "" && abs($x - $previous) < 1e-6} continue
                if {$previous ne "" && abs($x - $previous) < $join - 1e-9} {
                    m1 [expr {min($previous, $x) - $via_half_x}] [expr {$track_y - $via_half_y}] [expr {max($previous, $x) + $via_half_x}] [expr {$track_y + $via_half_y}]
                }
                if {$last eq "" || abs($x - $last) >= $via_pitch - 1e-9} {
                    via1 $x $track_y
                    set last $x
                }
                set previous $x
            }
        }
        if {$centre} { via1 0.0 $track_y }
    }
    # Roles in each twist
    # The lower net has its left half on the lowest track and the upper net on the top track.
    set inner [twist_inner]
    set offset [twist_offset]
    set ends {}
    set crossings {}
    foreach twist [dict get $plan twists] {
        set net [lindex $twist 0]
        set twin [mirror_net $net]
        set levels {}
        foreach one [list $net $twin] {
            set left [dict get $plan assignment ${one}_L]
            set right [dict get $plan assignment ${one}_R]
            if {abs($left - $right) != 3} {
                error "twist of $net in [dict get $plan name]: ${one}_L and ${one}_R are not three tracks apart"
            }
            lappend levels $left
        }
        lassign [expr {[lindex $levels 0] < [lindex $levels 1] ? [list $net $twin] : [list $twin $net]}] lower upper
        dict set ends ${lower}_L [expr {-$offset}]
        dict set ends ${lower}_R $inner
        dict set ends ${upper}_L [expr {-$inner}]
        dict set ends ${upper}_R $offset
        lappend crossings [list $net $lower $upper [tcl::mathfunc::min {*}$levels]]
    }
    set spans {}
    foreach wire [dict get $plan wires] {
        set key [dict get $wire key]
        set y [lindex [dict get $plan levels] [dict get $plan assignment $key]]
        lassign [wire_span $wire [dict get $plan places]] x1 x2
        # Track ends of a twisted pair at its via2, or further in where a stub lies inside the crossing
        if {[dict exists $ends $key]} {
            set at [dict get $ends $key]
            if {[string match *_L $key]} {
                set x2 [expr {max($x2, $at + [track_end])}]
            } else {
                set x1 [expr {min($x1, $at - [track_end])}]
            }
        }
        rectangle m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        if {[dict exists $columns $key]} {
            via2 [dict get $columns $key] $y
        }
        foreach x [dict get $wire positions] {
            if {abs(abs($x) - $ring_x) < 1e-6} {
                via1 $x $y
            }
        }
        dict set spans $key [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
    }
    # TWISTS
    set column [column_half]
    set levels [dict get $plan levels]
    foreach crossing $crossings {
        lassign $crossing net lower upper track
        # The lower net crosses on the third track and the upper net on the second
        lassign [lrange $levels $track [expr {$track + 3}]] y1 upper_y lower_y y2
        # Lower net: up from its left track at -offset, across, up to its right track at +inner
        via2 [expr {-$offset}] $y1
        via2 [list [expr {-$offset}] $inner] $lower_y
        via2 $inner $y2
        rectangle m3 [expr {-$offset - $column}] [expr {$y1 - $column}] [expr {-$offset + $column}] [expr {$lower_y + $column}]
        rectangle m3 [expr {$inner - $column}] [expr {$lower_y - $column}] [expr {$inner + $column}] [expr {$y2 + $column}]
        rectangle m2 [expr {-$offset}] [expr {$lower_y - $half}] $inner [expr {$lower_y + $half}]
        # Upper net, its mirror image, crossing on the second track
        via2 $offset $y1
        via2 [list [expr {-$inner}] $offset] $upper_y
        via2 [expr {-$inner}] $y2
        rectangle m3 [expr {$offset - $column}] [expr {$y1 - $column}] [expr {$offset + $column}] [expr {$upper_y + $column}]
        rectangle m3 [expr {-$inner - $column}] [expr {$upper_y - $column}] [expr {-$inner + $column}] [expr {$y2 + $column}]
        rectangle m2 [expr {-$inner}] [expr {$upper_y - $half}] $offset [expr {$upper_y + $half}]
        set reach [expr {$offset + [track_end]}]
        window twist_[dict get $plan name]_$net [expr {-$reach}] [expr {$y1 - $column}] $reach [expr {$y2 + $column}] \
            {m2 via2 m3} $lower 0 $lower_y m2 $upper 0 $upper_y m2
    }
    return $spans
}
