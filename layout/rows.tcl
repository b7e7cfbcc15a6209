# Rows of devices and the common centroid of the input rows

# ------------------------------------------------------------------------------------------------ ROWS

proc layout::device {name} {
    variable sizes
    return [dict get $sizes devices $name]
}

# Sources at even columns
# The schematic's junction areas assume sources at the ends and drains between fingers.
proc layout::source_drain {nf source drain} {
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$i % 2 ? $drain : $source}]
    }
    return $strips
}

# Mirrored row, left half from the axis out
proc layout::mirror_row {left gates} {
    set gap [margin device_gap]
    set x [expr {-[margin centre_gap] / 2.0}]
    set row {}
    set previous ""
    foreach segment $left {
        dict set segment gates $gates
        set shape [shape $segment]
        if {$previous ne "" && $previous ne [dict get $segment model]} {
            set x [expr {$x - max($gap, [rule vt_space])}]
        } elseif {$previous ne ""} {
            set x [expr {$x - $gap}]
        }
        dict set segment x [on_grid [expr {$x - [dict get $shape x2]}]]
        set x [expr {[dict get $segment x] + [dict get $shape x1]}]
        set previous [dict get $segment model]
        set right [mirrored $segment [string map {_L _R} [dict get $segment name]]]
        dict set right x [on_grid [expr {-[dict get $segment x]}]]
        lappend row $segment $right
    }
    return $row
}

proc layout::tail_row {} {
    set tail [device tail]
    set nf [expr {[dict get $tail fingers] * [dict get $tail units] / 2}]
    set half [segment TAIL_L [dict get $tail model] [dict get $tail w] [dict get $tail l] $nf \
        [source_drain $nf VSS TAIL] [list [list 0 [expr {$nf - 1}] CLK]] down]
    return [mirror_row [list $half] down]
}

# Unit pairs of a half row, from the axis out
proc layout::input_order {} {
    set inputs [expr {[dict get [device input] units] / 2}]
    set boosts [expr {[dict get [device boost] units] / 2}]
    set pairs {}
    set count [expr {$inputs + $boosts}]
    set placed 0
    for {set i 0} {$i < $count} {incr i} {
        # Boost pairs spread evenly
        if {$placed < $boosts && ($i + 1) * $boosts >= ($placed + 0.5) * $count} {
            lappend pairs BOOSTP BOOSTN
            incr placed
        } else {
            lappend pairs INP INN
        }
    }
    if {[llength [lsearch -all $pairs BOOSTP]] != $boosts || [llength [lsearch -all $pairs INP]] != $inputs} {
        error "input row: the unit order lost units"
    }
    return $pairs
}

# Input rows in common centroid
# Row A holds the INP and BOOSTP units on the left and their partners on the right, and row B swaps every unit for
# its partner, so that each kind of unit has its gate-area centroid on the axis midway between the rows and every
# drain and gate net has the mirror image of its partner.
proc layout::input_rows {} {
    variable boost_gates
    variable orders
    set input [device input]
    set unit_fingers [dict get $input fingers]
    if {$unit_fingers % 2} {
        error "input units need an even count of fingers, to share their sources"
    }
    foreach kind {input boost} {
        if {[dict get [device $kind] units] % 2} {
            error "$kind units need an even count, half of them on each side of the axis"
        }
    }
    set swap {INP INN INN INP BOOSTP BOOSTN BOOSTN BOOSTP}
    # Left half of row A from the axis out
    set half [lmap {first second} [input_order] {set first}]
    set swapped [string map $swap $half]
    set orders [dict create A [concat [lreverse $half] $swapped] B [concat [lreverse $swapped] $half]]
    set drains {INP DP INN DN BOOSTP DP BOOSTN DN}
    set gates [list INP INP INN INN BOOSTP [lindex $boost_gates 0] BOOSTN [lindex $boost_gates 1]]
    set model [dict get $input model]
    set w [dict get $input w]
    set l [dict get $input l]
    set result {}
    foreach {name facing} {A up B down} {
        set strips {}
        set groups {}
        set i 0
        foreach unit [dict get $orders $name] {
            for {set j 0} {$j < $unit_fingers} {incr j} {
                lappend strips [expr {$j % 2 ? [dict get $drains $unit] : "TAIL"}]
            }
            lappend groups [list $i [expr {$i + $unit_fingers - 1}] [dict get $gates $unit]]
            incr i $unit_fingers
        }
        lappend strips TAIL
        set row [segment INPUT_$name $model $w $l $i $strips $groups $facing]
        set shape [shape $row]
        # Dummies on VSS
        set dummy [segment DUMMY_${name}_L $model $w $l 1 {VSS VSS} {{0 0 VSS}} $facing]
        set dummy_shape [shape $dummy]
        dict set dummy x [on_grid [expr {[dict get $shape x1] - [margin device_gap] - [dict get $dummy_shape x2]}]]
        set right [mirrored $dummy DUMMY_${name}_R]
        dict set right x [on_grid [expr {-[dict get $dummy x]}]]
        dict set result $name [list $row $dummy $right]
    }
    return $result
}

# Input row centroids
proc layout::centroids {rows} {
    variable orders
    set unit_fingers [dict get [device input] fingers]
    set sums {}
    foreach name {A B} {
        set row [lindex [dict get $rows $name] 0]
        set fingers [dict get [shape $row] fingers]
        set i 0
        foreach unit [dict get $orders $name] {
            set x 0.0
            for {set j 0} {$j < $unit_fingers} {incr j} {
                lassign [lindex $fingers [expr {$i + $j}]] finger_left finger_right
                set x [expr {$x + ($finger_left + $finger_right) / 2.0}]
            }
            dict lappend sums $unit [list [expr {[dict get $row x] + $x / $unit_fingers}] [dict get $row y]]
            incr i $unit_fingers
        }
    }
    set result {}
    dict for {unit positions} $sums {
        set count [llength $positions]
        set x [expr {[tcl::mathop::+ {*}[lmap p $positions {lindex $p 0}]] / $count}]
        set y [expr {[tcl::mathop::+ {*}[lmap p $positions {lindex $p 1}]] / $count}]
        dict set result $unit [list $x $y]
    }
    variable grid
    foreach {a b} {INP INN BOOSTP BOOSTN} {
        foreach axis {0 1} {
            if {abs([lindex [dict get $result $a] $axis] - [lindex [dict get $result $b] $axis]) > $grid / 2.0} {
                error "the gate-area centroids of $a and $b do not coincide: $result"
            }
        }
    }
    return $result
}

# Row extent
proc layout::extent {row} {
    set x1 1e9
    set x2 -1e9
    foreach segment $row {
        set shape [shape $segment]
        set x1 [expr {min($x1, [dict get $segment x] + [dict get $shape x1])}]
        set x2 [expr {max($x2, [dict get $segment x] + [dict get $shape x2])}]
    }
    return [list $x1 $x2]
}

# Row placed above y
proc layout::place_row {row_name y} {
    upvar $row_name row
    set top -1e9
    set placed {}
    set bar [expr {[rule mcon] / 2.0 + [rule mcon_m1]}]
    foreach segment $row {
        set shape [shape $segment]
        if {[dict get $segment gates] eq "down"} {
            dict set segment y [on_grid [expr {$y + $bar - [dict get $shape pad_y]}]]
            set up [expr {[dict get $segment y] + max([dict get $shape y2], [lindex [dict get $shape strip_y] 1] + [rule mcon_m1_end])}]
        } else {
            dict set segment y [on_grid [expr {$y - min([dict get $shape y1], [lindex [dict get $shape strip_y] 0] - [rule mcon_m1_end])}]]
            set up [expr {[dict get $segment y] + [dict get $shape pad_y] + $bar}]
        }
        set top [expr {max($top, $up)}]
        lappend placed $segment
    }
    set row $placed
    return $top
}
