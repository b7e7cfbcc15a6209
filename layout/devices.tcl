# Devices drawn by the kit's generator, measured and placed, with their pins

# ------------------------------------------------------------------------------------------------ DEVICES

# Device segment
# One call of the kit's generator. strips holds the net of each source or drain column from the left, groups
# holds {first last net} for the gate fingers, and gates is the side of the gate contacts (up or down).
proc layout::segment {name model w l nf strips groups gates} {
    if {[llength $strips] != $nf + 1} {
        error "device $name: $nf fingers need [expr {$nf + 1}] strips"
    }
    return [dict create name $name model $model w $w l $l nf $nf strips $strips groups $groups gates $gates x 0 y 0]
}

# Right-half mirror of a segment
proc layout::mirrored {segment name} {
    variable mirror
    set nf [dict get $segment nf]
    set groups {}
    foreach group [dict get $segment groups] {
        lassign $group first last net
        lappend groups [list [expr {$nf - 1 - $last}] [expr {$nf - 1 - $first}] [string map $mirror $net]]
    }
    dict set segment name $name
    dict set segment flip 1
    dict set segment strips [string map $mirror [lreverse [dict get $segment strips]]]
    dict set segment groups [lsort -integer -index 0 $groups]
    return $segment
}

# Measured device
# The kit's generator rounds its finger pitch and centres its bounding box, gate contacts included, so we draw each
# distinct device once in a cell of its own and measure it rather than predict it. Positions are relative to the
# centre of the source and drain contacts.
proc layout::shape {segment} {
    variable shapes
    set model [dict get $segment model]
    set up [expr {[dict get $segment gates] eq "up"}]
    # Drain metal1 at the gate end where a segment asks for it
    set drain_end [expr {[dict exists $segment drain_end] ? [dict get $segment drain_end] : ""}]
    set key [list $model [dict get $segment w] [dict get $segment l] [dict get $segment nf] $up $drain_end]
    if {![dict exists $shapes $key]} {
        dict set shapes $key [draw_device $model [dict get $segment w] [dict get $segment l] [dict get $segment nf] $up $drain_end]
    }
    set shape [dict get $shapes $key]
    if {[dict exists $segment flip] && [dict get $segment flip]} {
        set shape [flipped $shape]
    }
    return $shape
}

# Measured device, mirrored
proc layout::flipped {shape} {
    set nf [llength [dict get $shape fingers]]
    dict set shape strips [lmap x [lreverse [dict get $shape strips]] {expr {-$x}}]
    dict set shape fingers [lmap finger [lreverse [dict get $shape fingers]] {list [expr {-[lindex $finger 1]}] [expr {-[lindex $finger 0]}]}]
    dict set shape contacts [lmap i [lreverse [dict get $shape contacts]] {expr {$nf - 1 - $i}}]
    dict set shape pads [lmap x [lreverse [dict get $shape pads]] {expr {-$x}}]
    set x1 [dict get $shape x1]
    dict set shape x1 [expr {-[dict get $shape x2]}]
    dict set shape x2 [expr {-$x1}]
    dict set shape flip 1
    return $shape
}

# Bounding box of layers in a window
proc layout::measure {types x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    select clear
    select area [join $types ,]
    set unit [cif scale out]
    set found [lmap value [select bbox] {expr {$value * $unit}}]
    select clear
    lassign $found left bottom right top
    # Magic gives a box outside the window when nothing is there
    if {$left < $x1 - 1e-6 || $right > $x2 + 1e-6 || $bottom < $y1 - 1e-6 || $top > $y2 + 1e-6 || $right <= $left} {
        return {}
    }
    return $found
}

proc layout::draw_device {model w l nf up {drain_end ""}} {
    variable generators
    variable draft
    variable top
    variable shapes
    set kit_namespace [dict get $generators namespace]
    set generator [dict get $generators $model]
    # Strip metal1 only at the pin end
    # Each strip's li carries its current to one mcon at the end that the stubs leave from, because metal1 along the
    # whole strip couples it to its neighbours. A coverage of 1 % gives the generator's minimum of one mcon, and the
    # sign anchors it at the bottom (+) or the top (-).
    set coverage [expr {$up ? "+" : "-"}]1
    set source_coverage $coverage
    set drain_coverage $coverage
    # The generator's sources are its odd strips and its drains the even ones, the other way round from ours
    switch -- $drain_end {
        "" {}
        odd_top { set source_coverage -1 }
        odd_bottom { set source_coverage +1 }
        even_top { set drain_coverage -1 }
        even_bottom { set drain_coverage +1 }
        default { error "device $model: drain end $drain_end is not odd_top, odd_bottom, even_top or even_bottom" }
    }
    set parameters [dict merge [${kit_namespace}::${generator}_defaults] [dict create \
        w $w l $l nf $nf m 1 guard 0 topc $up botc [expr {!$up}] viasrc $source_coverage viadrn $drain_coverage viagate 0 full_metal 0]]
    set name "${top}_dev[dict size $shapes]"
    cellname create $name
    load $name
    ${kit_namespace}::${generator}_draw $parameters
    set far [expr {$nf * ($l + 1.0) + $w + 5.0}]
    set contacts [layer diff_contact]
    lassign [measure $contacts -$far -$far $far $far] contacts_left contacts_bottom contacts_right contacts_top
    set contact_half [expr {[rule contact] / 2.0}]
    set first [expr {$contacts_left + $contact_half}]
    set last [expr {$contacts_right - $contact_half}]
    set pitch [expr {($last - $first) / $nf}]
    set ref_x [expr {($contacts_left + $contacts_right) / 2.0}]
    set ref_y [expr {($contacts_bottom + $contacts_top) / 2.0}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [on_grid [expr {$first + $i * $pitch - $ref_x}]]
    }
    lassign [measure [layer diffusion] -$far -$far $far $far] diffusion_left diffusion_bottom diffusion_right diffusion_top
    # Poly reach, gate contacts on either end included, for the n-well tap above the PMOS row
    lassign [measure [concat [layer poly] [layer poly_contact]] -$far -$far $far $far] - poly_bottom - poly_top
    set sign [expr {$up ? 1 : -1}]
    set fingers {}
    set contacts {}
    set pads {}
    set pad_y ""
    set pad_w ""
    set edge [expr {$up ? $diffusion_top : $diffusion_bottom}]
    for {set i 0} {$i < $nf} {incr i} {
        set mid [expr {$first + ($i + 0.5) * $pitch}]
        set half [expr {$l / 2.0 + 0.1}]
        lassign [measure [layer gate] [expr {$mid - $half}] [expr {$ref_y - 0.05}] [expr {$mid + $half}] [expr {$ref_y + 0.05}]] gate_left - gate_right -
        lappend fingers [list [on_grid [expr {$gate_left - $ref_x}]] [on_grid [expr {$gate_right - $ref_x}]]]
        set found [measure [layer poly_contact] [expr {$mid - $half}] [expr {min($edge, $edge + $sign * 1.5)}] \
            [expr {$mid + $half}] [expr {max($edge, $edge + $sign * 1.5)}]]
        if {[llength $found]} {
            lassign $found contact_left contact_bottom contact_right contact_top
            lappend contacts $i
            lappend pads [on_grid [expr {($contact_left + $contact_right) / 2.0 - $ref_x}]]
            set pad_y [on_grid [expr {($contact_bottom + $contact_top) / 2.0 - $ref_y}]]
            set pad_w [expr {$contact_right - $contact_left}]
        }
    }
    if {![llength $contacts]} {
        error "the kit's generator drew $model w $w l $l nf $nf with no gate contact on the [expr {$up ? "top" : "bottom"}]"
    }
    load $draft
    return [dict create cell $name ref [list $ref_x $ref_y] strips $strips strip_y [list [expr {$contacts_bottom - $ref_y}] [expr {$contacts_top - $ref_y}]] \
        fingers $fingers contacts $contacts pads $pads pad_y $pad_y pad_w $pad_w \
        x1 [on_grid [expr {$diffusion_left - $ref_x}]] x2 [on_grid [expr {$diffusion_right - $ref_x}]] y1 [expr {$diffusion_bottom - $ref_y}] y2 [expr {$diffusion_top - $ref_y}] \
        pitch $pitch sign $sign poly_y [list [expr {$poly_bottom - $ref_y}] [expr {$poly_top - $ref_y}]]]
}

# Gate group contact row
proc layout::gate_bar {segment shape group} {
    lassign $group first last net
    set positions {}
    foreach i [dict get $shape contacts] x [dict get $shape pads] {
        if {$i >= $first && $i <= $last} {
            lappend positions $x
        }
    }
    if {![llength $positions]} {
        error "device [dict get $segment name]: gate fingers $first to $last have no contact on the [dict get $segment gates] side"
    }
    return [list [tcl::mathfunc::min {*}$positions] [tcl::mathfunc::max {*}$positions] [dict get $shape pad_y] $positions]
}

# Device instance
proc layout::place_device {segment} {
    set shape [shape $segment]
    lassign [dict get $shape ref] ref_x ref_y
    box values 0 0 0 0
    if {[dict exists $shape flip]} {
        getcell [dict get $shape cell] h child 0 0 parent [on_grid [expr {[dict get $segment x] + $ref_x}]]um \
            [on_grid [expr {[dict get $segment y] - $ref_y}]]um
    } else {
        getcell [dict get $shape cell] child 0 0 parent [on_grid [expr {[dict get $segment x] - $ref_x}]]um \
            [on_grid [expr {[dict get $segment y] - $ref_y}]]um
    }
}

# Gate groups joined
proc layout::draw_gates {segment} {
    set shape [shape $segment]
    set x0 [dict get $segment x]
    set y0 [dict get $segment y]
    set sign [dict get $shape sign]
    set pad_y [dict get $shape pad_y]
    set pad_half_y [expr {[rule contact] / 2.0 + [rule contact_poly]}]
    set edge [dict get $shape [expr {$sign > 0 ? "y2" : "y1"}]]
    # Spacing between gate groups
    set previous ""
    foreach group [dict get $segment groups] {
        set extents [group_extents $shape $group]
        if {$previous ne ""} {
            foreach {kind space} [list poly poly_space li li_space m1 m1_space] {
                set gap [expr {[lindex [dict get $extents $kind] 0] - [lindex [dict get $previous $kind] 1]}]
                if {$gap < [rule $space] - 1e-6} {
                    error "device [dict get $segment name]: the $kind joining neighbouring gate groups would be [format %.3f $gap] um apart, under [rule $space] um"
                }
            }
        }
        set previous $extents
    }
    foreach group [dict get $segment groups] {
        lassign $group first last net
        lassign [gate_bar $segment $shape $group] bar_left bar_right pad_y positions
        if {$last > $first} {
            # Poly across finger ends
            lassign [dict get [group_extents $shape $group] poly] left right
            set gap [expr {min($sign * ($pad_y - $edge) - $pad_half_y, [rule gate_extension] - [rule gate_overlap])}]
            if {$gap < [rule poly_diff_space] - 1e-9} {
                error "device [dict get $segment name]: no room for the gate poly beside the diffusion"
            }
            rectangle poly [expr {$x0 + $left}] [expr {$y0 + $edge + $sign * $gap}] \
                [expr {$x0 + $right}] [expr {$y0 + $pad_y + $sign * $pad_half_y}]
        }
        set half_li [expr {[rule contact] / 2.0}]
        if {[llength $positions] > 1} {
            set li_half_x [expr {[dict get $shape pad_w] / 2.0 + [rule contact_li]}]
            rectangle li [expr {$x0 + $bar_left - $li_half_x}] [expr {$y0 + $pad_y - $half_li}] \
                [expr {$x0 + $bar_right + $li_half_x}] [expr {$y0 + $pad_y + $half_li}]
        }
        set half [expr {[rule mcon] / 2.0}]
        foreach x $positions {
            cut mcon [expr {$x0 + $x}] [expr {$y0 + $pad_y}] $half $half
        }
        m1_over_mcon [expr {$x0 + $bar_left - $half}] [expr {$y0 + $pad_y - $half}] [expr {$x0 + $bar_right + $half}] [expr {$y0 + $pad_y + $half}] horizontal
    }
}

# Gate group extents
proc layout::group_extents {shape group} {
    lassign $group first last net
    set pad_half_x [expr {[dict get $shape pad_w] / 2.0 + [rule contact_poly]}]
    set li_half_x [expr {[dict get $shape pad_w] / 2.0 + [rule contact_li]}]
    set m1_half_x [expr {[rule mcon] / 2.0 + [rule mcon_m1_end]}]
    set left 1e9
    set right -1e9
    for {set i $first} {$i <= $last} {incr i} {
        lassign [lindex [dict get $shape fingers] $i] finger_left finger_right
        set left [expr {min($left, $finger_left)}]
        set right [expr {max($right, $finger_right)}]
    }
    set positions {}
    foreach i [dict get $shape contacts] x [dict get $shape pads] {
        if {$i >= $first && $i <= $last} { lappend positions $x }
    }
    set contact_left [tcl::mathfunc::min {*}$positions]
    set contact_right [tcl::mathfunc::max {*}$positions]
    return [dict create poly [list [expr {min($left, $contact_left - $pad_half_x)}] [expr {max($right, $contact_right + $pad_half_x)}]] \
        li [list [expr {$contact_left - $li_half_x}] [expr {$contact_right + $li_half_x}]] m1 [list [expr {$contact_left - $m1_half_x}] [expr {$contact_right + $m1_half_x}]]]
}

# Source and drain pins
proc layout::strip_pins {segment} {
    set shape [shape $segment]
    set sign [expr {-[dict get $shape sign]}]
    set pins {}
    set y [lindex [dict get $shape strip_y] [expr {$sign > 0 ? 1 : 0}]]
    foreach x [dict get $shape strips] net [dict get $segment strips] {
        lappend pins [dict create net $net kind strip x [expr {[dict get $segment x] + $x}] \
            y [expr {[dict get $segment y] + $y - $sign * [rule contact] / 2.0}] device [dict get $segment name]]
    }
    return $pins
}

# Pins on one side of a row
proc layout::pins_of {row facing} {
    set pins {}
    foreach segment $row {
        if {[dict get $segment gates] eq $facing} {
            lappend pins {*}[gate_pins_of $segment]
        } else {
            lappend pins {*}[strip_pins $segment]
        }
    }
    return $pins
}

# Gate pins
proc layout::gate_pins_of {segment} {
    set shape [shape $segment]
    set x0 [dict get $segment x]
    set y0 [dict get $segment y]
    set pins {}
    set half [expr {[rule mcon] / 2.0}]
    set reach [expr {$half + [rule mcon_m1_end] - [stub_half]}]
    foreach group [dict get $segment groups] {
        lassign [gate_bar $segment $shape $group] bar_left bar_right pad_y positions
        lappend pins [dict create net [lindex $group 2] kind gate y [expr {$y0 + $pad_y}] \
            left [expr {$x0 + $bar_left - $reach}] right [expr {$x0 + $bar_right + $reach}] x [expr {$x0 + ($bar_left + $bar_right) / 2.0}] \
            device [dict get $segment name]]
    }
    return $pins
}
