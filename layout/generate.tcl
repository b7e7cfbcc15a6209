# Magic layout generator of the StrongARM comparator, from a sizes file

namespace eval layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Left-half nets and their mirrors
    variable mirror {DP DN DN DP LP LN LN LP OUTP OUTN OUTN OUTP INP INN INN INP}
}
source [file join $layout::root sizer sizes.tcl]

# ------------------------------------------------------------------------------------------------ SETUP

proc layout::setup {sizes_path variant} {
    variable sizes [sizes::read $sizes_path]
    variable kit [dict get $sizes kit]
    foreach key {layout_rules layout_layers layout_margins layout_generators grid guard_ring_width} {
        if {![dict exists $kit $key]} {
            error "kit [dict get $kit name] has no $key in its LAYOUT RULES"
        }
    }
    variable rules [dict get $kit layout_rules]
    variable layers [dict get $kit layout_layers]
    variable margins [dict get $kit layout_margins]
    variable generators [dict get $kit layout_generators]
    variable grid [dict get $kit grid]
    variable ring_width [dict get $kit guard_ring_width]
    if {$variant ni {boosted standard}} {
        error "variant $variant: boosted or standard"
    }
    variable top [dict get $sizes cell]
    if {$variant eq "standard"} {
        set top [string map {boosted standard} $top]
    }
    # Boost gates routed as BOOST_CLK, joined to CLK in one place (BOOST GATES TO CLK)
    variable variant_name $variant
    variable boost_gates [expr {$variant eq "standard" ? {INP INN} : {BOOST_CLK BOOST_CLK}}]
    foreach key {device_gap centre_gap ring_gap} {
        if {[margin $key] < [rule diff_space] - 1e-6} {
            error "layout margin $key [margin $key] um is under the diffusion spacing [rule diff_space] um"
        }
    }
    check_generator
}

# Rule table against the kit's generator
proc layout::check_generator {} {
    variable generators
    set kit_namespace [dict get $generators namespace]
    if {[catch {set ruleset [set ${kit_namespace}::ruleset]}]} {
        error "the kit's Magic device generators (${kit_namespace}::ruleset) are not loaded: run with the kit's magicrc"
    }
    foreach {ours theirs} {gate_to_diffcont gate_to_diffcont gate_to_polycont_n gate_to_polycont
                           gate_extension gate_extension contact contact_size contact_poly poly_surround
                           contact_li metal_surround diff_surround diff_surround} {
        if {abs([rule $ours] - [dict get $ruleset $theirs]) > 1e-6} {
            error "kit rule $ours is [rule $ours] um but the kit's generator uses [dict get $ruleset $theirs] um"
        }
    }
}

proc layout::rule {key} {
    variable rules
    if {![dict exists $rules $key]} {
        error "the kit's layout rules have no $key"
    }
    return [dict get $rules $key]
}

proc layout::margin {key} {
    variable margins
    return [dict get $margins $key]
}

proc layout::layer {role} {
    variable layers
    return [dict get $layers $role]
}

# Value on the grid, as text
proc layout::on_grid {value} {
    variable grid
    return [format %.4f [expr {round($value / $grid) * $grid}]]
}

# Rounded up to the grid
proc layout::grid_up {value} {
    variable grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# ------------------------------------------------------------------------------------------------ SHAPES

# Contact cut centred on x y
# The centre goes on the grid rather than the edges, so that a cut never loses a grid step of its size.
proc layout::cut {role x y half_width half_height} {
    set x [on_grid $x]
    set y [on_grid $y]
    rectangle $role [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc layout::rectangle {role x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint [layer $role]
}

# METAL1
# Every metal1 shape outside the kit's devices is drawn here; widths and the spacing that callers keep are m1_width
# and m1_space of the rule table.
proc layout::m1 {x1 y1 x2 y2} {
    if {min(abs($x2 - $x1), abs($y2 - $y1)) < [rule m1_width] - 1e-6} {
        error "a metal1 shape at ($x1 $y1) is narrower than [rule m1_width] um"
    }
    rectangle m1 $x1 $y1 $x2 $y2
}

# Stub half width, as the kit's contact metal1
proc layout::stub_half {} {
    return [expr {[rule mcon] / 2.0 + [rule mcon_m1]}]
}

# Vertical metal1 stub
proc layout::m1_stub {x y1 y2} {
    set half [stub_half]
    m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Metal1 over an mcon row
proc layout::m1_over_mcon {x1 y1 x2 y2 direction} {
    set side [rule mcon_m1]
    set end [rule mcon_m1_end]
    if {$direction eq "horizontal"} {
        m1 [expr {$x1 - $end}] [expr {$y1 - $side}] [expr {$x2 + $end}] [expr {$y2 + $side}]
    } else {
        m1 [expr {$x1 - $side}] [expr {$y1 - $end}] [expr {$x2 + $side}] [expr {$y2 + $end}]
    }
}

# Via1 metal1 pad half sizes
proc layout::via1_m1_half {} {
    return [list [expr {[rule via1] / 2.0}] [expr {[rule via1] / 2.0 + [rule via1_end]}]]
}

proc layout::via1 {x y} {
    set half [expr {[rule via1] / 2.0}]
    set end [rule via1_end]
    set x [on_grid $x]
    set y [on_grid $y]
    cut via1 $x $y $half $half
    lassign [via1_m1_half] via_half_x via_half_y
    m1 [expr {$x - $via_half_x}] [expr {$y - $via_half_y}] [expr {$x + $via_half_x}] [expr {$y + $via_half_y}]
    rectangle m2 [expr {$x - $half - $end}] [expr {$y - $half}] [expr {$x + $half + $end}] [expr {$y + $half}]
}

# Via2 from track to column, at each x of a list
proc layout::via2 {xs y} {
    set half [expr {[rule via2] / 2.0}]
    set end [rule via2_m2_end]
    set side [rule via2_m3]
    set side_end [rule via2_m3_end]
    set y [on_grid $y]
    foreach x $xs {
        set x [on_grid $x]
        cut via2 $x $y $half $half
        rectangle m2 [expr {$x - $half - $end}] [expr {$y - $half}] [expr {$x + $half + $end}] [expr {$y + $half}]
        rectangle m3 [expr {$x - $half - $side}] [expr {$y - $half - $side_end}] [expr {$x + $half + $side}] [expr {$y + $half + $side_end}]
    }
}

proc layout::column_half {} {
    return [expr {max([rule via2] / 2.0 + [rule via2_m3], [rule m3_width] / 2.0)}]
}

# Track half height and end
proc layout::track_half {} {
    return [expr {max([rule via1], [rule via2], [rule m2_width]) / 2.0}]
}

proc layout::track_end {} {
    return [expr {max([rule via1] / 2.0 + [rule via1_end], [rule via2] / 2.0 + [rule via2_m2_end])}]
}

# Track pitch
# Via1 pads on neighbouring tracks keep the metal1 spacing too, which sets the pitch on sky130.
proc layout::track_pitch {} {
    lassign [via1_m1_half] via_half_x via_half_y
    return [grid_up [expr {max(2 * [track_half] + [rule m2_space], 2 * $via_half_y + [rule m1_space])}]]
}

# Channel edge to first track
proc layout::track_inset {} {
    lassign [via1_m1_half] via_half_x via_half_y
    return [grid_up [expr {max($via_half_y + [rule m1_space], [track_half])}]]
}

proc layout::label_on {text role x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $text c [layer $role]
}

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
    set key [list $model [dict get $segment w] [dict get $segment l] [dict get $segment nf] $up]
    if {![dict exists $shapes $key]} {
        dict set shapes $key [draw_device $model [dict get $segment w] [dict get $segment l] [dict get $segment nf] $up]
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

proc layout::draw_device {model w l nf up} {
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
    set parameters [dict merge [${kit_namespace}::${generator}_defaults] [dict create \
        w $w l $l nf $nf m 1 guard 0 topc $up botc [expr {!$up}] viasrc $coverage viadrn $coverage viagate 0 full_metal 0]]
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
        pitch $pitch sign $sign]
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

proc layout::latch_row {} {
    set latch [device latch_n]
    set inverter [device inverter_n]
    set nf [dict get $latch fingers]
    set latch_left [segment LATCHN_L [dict get $latch model] [dict get $latch w] [dict get $latch l] $nf \
        [source_drain $nf DP LP] [list [list 0 [expr {$nf - 1}] LN]] down]
    set nf [dict get $inverter fingers]
    set inverter_left [segment INVN_L [dict get $inverter model] [dict get $inverter w] [dict get $inverter l] $nf \
        [source_drain $nf VSS OUTP] [list [list 0 [expr {$nf - 1}] LP]] down]
    return [mirror_row [list $latch_left $inverter_left] down]
}

proc layout::pmos_row {} {
    set left {}
    foreach {name device drain gate} {LATCHP_L latch_p LP LN RESETL_L reset_latch LP CLK INVP_L inverter_p OUTP LP RESETD_L reset_drain DP CLK} {
        set sizes_of [device $device]
        set nf [dict get $sizes_of fingers]
        lappend left [segment $name [dict get $sizes_of model] [dict get $sizes_of w] [dict get $sizes_of l] $nf \
            [source_drain $nf VDD $drain] [list [list 0 [expr {$nf - 1}] $gate]] down]
    }
    return [mirror_row $left down]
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

# ------------------------------------------------------------------------------------------------ CHANNELS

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

# Twist offset from the axis
# In a twist one net crosses on metal3 between via2s at -offset and +offset, and the other crosses on a metal2 jog
# at the axis, which keeps the metal2 spacing to the via2 pads.
proc layout::twist_offset {} {
    return [grid_up [expr {[track_half] + [rule m2_space] + [rule via2] / 2.0 + [rule via2_m2_end]}]]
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
# A unit is a wire and its mirror on one track, or a twist: two mirrored pairs on neighbouring tracks with the
# crossing between them. The level whose pins come more from below takes the lower track.
proc layout::units {wires twisted} {
    set by_key {}
    foreach wire $wires {
        if {[dict get $wire net] eq "VDD"} continue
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
        set levels [lmap level [lsort -integer -decreasing -index 0 $levels] {lindex $level 1}]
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
                if {[dict get $unit twist]} {
                    foreach other $twist_tracks {
                        if {abs($other - $t) < 3} { set fits 0 }
                    }
                }
                # Tracks beside a twist stay clear of it, so that the twist sees only its own pair
                # Two twists may share the clear track between them, which holds no wire.
                set i 0
                if {[dict get $unit twist]} {
                    foreach neighbour [list [expr {$t - 1}] [expr {$t + [llength $need]}]] {
                        if {$neighbour < 0 || $neighbour >= [llength $tracks]} continue
                        lassign [dict get $unit box] x1 x2
                        foreach taken [lindex $tracks $neighbour] {
                            lassign $taken left right kind
                            if {$kind eq "clear"} continue
                            if {$x1 < $right + $space && $left < $x2 + $space} { set fits 0 }
                        }
                    }
                }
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
                    if {$neighbour < 0} continue
                    while {[llength $tracks] <= $neighbour} { lappend tracks {} }
                    lset tracks $neighbour [concat [lindex $tracks $neighbour] [list [concat [dict get $unit box] clear]]]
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
    # Via1 pads of a twisted pair keep the metal2 spacing to the partner's jog at the axis
    set offset [expr {[track_half] + [rule m2_space] + [rule via1] / 2.0 + [rule via1_end]}]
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
            if {[dict get $wire net] eq "VDD"} {
                set track_y [expr {$y_top + 1.0}]
            } else {
                set track_y [lindex $levels [dict get $assignment [dict get $wire key]]]
            }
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
    variable ntap_y
    set half [track_half]
    # Close stubs of one net share their pads
    # Two via1 pads closer than the metal1 spacing become one bar, and its via1s keep the via spacing. Each side is
    # taken from the axis out, so that the two sides choose alike.
    set groups {}
    foreach stub [dict get $plan stubs] {
        lassign $stub net x from track_y id
        set pin_y [dict get $plan pins $id y]
        if {$net eq "VDD"} {
            m1_stub $x $pin_y $ntap_y
            continue
        }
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
    set spans {}
    set twisted {}
    foreach twist [dict get $plan twists] {
        lappend twisted [lindex $twist 0] [mirror_net [lindex $twist 0]]
    }
    set inner [expr {[twist_offset] - [track_end]}]
    foreach wire [dict get $plan wires] {
        if {[dict get $wire net] eq "VDD"} continue
        set key [dict get $wire key]
        set y [lindex [dict get $plan levels] [dict get $plan assignment $key]]
        lassign [wire_span $wire [dict get $plan places]] x1 x2
        # Track ends of a twisted pair stop at the via2 pad, clear of the partner's jog
        if {[dict get $wire net] in $twisted} {
            if {[string match *_L $key]} { set x2 [expr {min($x2, -$inner)}] } else { set x1 [expr {max($x1, $inner)}] }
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
    # Twists
    # One net crosses on a metal3 jog and its partner on the mirror image of that jog in metal2.
    set offset [twist_offset]
    set column [column_half]
    foreach twist [dict get $plan twists] {
        set under [mirror_net [lindex $twist 1]]
        set over [lindex $twist 1]
        set y1 [lindex [dict get $plan levels] [dict get $plan assignment ${over}_L]]
        set y2 [lindex [dict get $plan levels] [dict get $plan assignment ${over}_R]]
        via2 [expr {-$offset}] $y1
        via2 $offset $y2
        rectangle m3 [expr {-$offset - $column}] [expr {$y1 - $column}] $column [expr {$y1 + $column}]
        rectangle m3 [expr {-$column}] [expr {min($y1, $y2) - $column}] $column [expr {max($y1, $y2) + $column}]
        rectangle m3 [expr {-$column}] [expr {$y2 - $column}] [expr {$offset + $column}] [expr {$y2 + $column}]
        rectangle m2 [expr {-$offset}] [expr {$y2 - $half}] $half [expr {$y2 + $half}]
        rectangle m2 [expr {-$half}] [expr {min($y1, $y2) - $half}] $half [expr {max($y1, $y2) + $half}]
        rectangle m2 [expr {-$half}] [expr {$y1 - $half}] $offset [expr {$y1 + $half}]
    }
    return $spans
}

# ------------------------------------------------------------------------------------------------ WELLS AND TAPS

# GUARD RING
proc layout::guard_ring {x1 y1 x2 y2} {
    variable ring_width
    set g $ring_width
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $g}] h] [list $x1 [expr {$y2 - $g}] $x2 $y2 h] \
        [list $x1 $y1 [expr {$x1 + $g}] $y2 v] [list [expr {$x2 - $g}] $y1 $x2 $y2 v]]
    set half [expr {[rule contact] / 2.0}]
    set end [expr {$g + [rule tap_contact_end]}]
    foreach side $sides {
        lassign $side left bottom right top direction
        set middle_x [expr {($left + $right) / 2.0}]
        set middle_y [expr {($bottom + $top) / 2.0}]
        # Contact rows clear of corners
        if {$direction eq "h"} {
            set cut [list [expr {$left + $end}] [expr {$middle_y - $half}] [expr {$right - $end}] [expr {$middle_y + $half}]]
        } else {
            set cut [list [expr {$middle_x - $half}] [expr {$bottom + $end}] [expr {$middle_x + $half}] [expr {$top - $end}]]
        }
        rectangle ptap_contact {*}$cut
        rectangle mcon {*}$cut
    }
    foreach side $sides {
        lassign $side left bottom right top
        rectangle ptap $left $bottom $right $top
        rectangle li $left $bottom $right $top
        m1 $left $bottom $right $top
    }
}

# N-well tap
proc layout::well_tap {x1 y1 x2 y2} {
    set half [expr {[rule contact] / 2.0}]
    set middle_y [expr {($y1 + $y2) / 2.0}]
    set end [rule tap_contact_end]
    set cut [list [expr {$x1 + $end}] [expr {$middle_y - $half}] [expr {$x2 - $end}] [expr {$middle_y + $half}]]
    rectangle ntap_contact {*}$cut
    rectangle mcon {*}$cut
    rectangle ntap $x1 $y1 $x2 $y2
    rectangle li $x1 $y1 $x2 $y2
    m1 $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------------------------ CELL

# Columns and twists
# A half of a differential net that lies in several channels joins them with a metal3 column, and the two halves of
# a net join through twists at the axis. A twist goes into every channel that holds both halves, and into one more
# channel where a column meets the other half if the halves are still apart; the nets of a pair take turns to cross
# on metal3. Self-symmetric nets have a column on each side of the axis.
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
        set count 0
        # Twists where both halves lie
        foreach c [dict get $found L] {
            if {$c in [dict get $found R]} {
                dict lappend twists [lindex $names $c] [list $net [expr {$count % 2 ? $other : $net}]]
                incr count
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
                        dict lappend twists [lindex $names $c] [list $net [expr {$count % 2 ? $other : $net}]]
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
            incr count
        }
        # Twists in even count
        # A net on metal3 in a twist gains what its partner on metal2 does not, and a few hundredths of a femtofarad
        # on DP or LP turn into millivolts of offset. A second twist with the partner on metal3 balances the first,
        # in the next channel that one column of one more channel brings both halves to.
        if {$count % 2} {
            set placed 0
            foreach c [lsort -integer -decreasing [concat [dict get $reach L] [dict get $reach R]]] {
                foreach d {1 -1} {
                    set next [expr {$c + $d}]
                    if {$next < 0 || $next >= [llength $names]} continue
                    foreach {side far} {L R R L} {
                        if {$next ni [dict get $reach $side] || $c ni [dict get $reach $far] || $next in [dict get $reach $far]} continue
                        # Column of the far half stretched by one channel
                        set list [lsort -integer [concat [dict get $reach $far] $next]]
                        set span [list [lindex $list 0] [lindex $list end]]
                        dict set spans ${net}_$far $span
                        dict set spans [mirror_key ${net}_$far] $span
                        dict lappend extra [lindex $names $next] ${net}_$far [mirror_key ${net}_$far]
                        if {$next ni [dict get $found $side]} {
                            dict lappend extra [lindex $names $next] ${net}_$side [mirror_key ${net}_$side]
                        }
                        dict lappend twists [lindex $names $next] [list $net [expr {$count % 2 ? $other : $net}]]
                        incr count
                        set placed 1
                        break
                    }
                    if {$placed} break
                }
                if {$placed} break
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

proc layout::build {gds_path} {
    variable top
    variable draft
    variable shapes {}
    variable columns
    variable ring_x
    variable ring_width
    variable ntap_y

    set draft ${top}_draft
    cellname create $draft
    load $draft

    # FLOORPLAN IN X
    set inputs [input_rows]
    set rows [dict create tail [tail_row] input_a [dict get $inputs A] input_b [dict get $inputs B] latch [latch_row] pmos [pmos_row]]
    # Row sides facing each channel
    set channels {
        channel0 {{} {tail down}}
        channel1 {{tail up} {input_a down}}
        channel2 {{input_a up} {input_b down}}
        channel3 {{input_b up} {latch down}}
        channel4 {{latch up} {pmos down}}
        channel5 {{pmos up} {}}
    }
    set x2 0
    dict for {name row} $rows {
        lassign [extent $row] row_left row_right
        set x2 [expr {max($x2, -$row_left, $row_right)}]
    }
    lassign [extent [dict get $rows pmos]] pmos_left pmos_right
    set well_x [expr {max(-$pmos_left, $pmos_right) + [rule nwell_pdiff]}]
    set ring_inner [grid_up [expr {max($x2 + [margin ring_gap], $well_x + [rule nwell_ptap] + [margin ring_gap])}]]
    set ring_x [expr {$ring_inner + $ring_width / 2.0}]

    # Wire keys of each channel
    variable channel_index {}
    set channel_keys {}
    dict for {channel sides} $channels {
        dict set channel_index $channel [dict size $channel_index]
        set keys {}
        foreach side $sides {
            if {![llength $side]} continue
            lassign $side rowname facing
            foreach pin [pins_of [dict get $rows $rowname] $facing] {
                lappend keys [key_of [dict get $pin net] [dict get $pin x]]
            }
        }
        dict set channel_keys $channel [lsort -unique $keys]
    }
    variable connections [plan_connections $channel_keys]
    variable column_spans [dict get $connections spans]
    set columns [assign_columns $column_spans]

    # FLOORPLAN IN Y, CHANNEL BY CHANNEL
    set y $ring_width
    set plans {}
    set below {}
    foreach {channel sides} $channels {
        lassign $sides lower upper
        # Row above at y 0, only x matters
        set above {}
        if {[llength $upper]} {
            lassign $upper rowname facing
            set row [dict get $rows $rowname]
            set shifted {}
            foreach segment $row {
                dict set segment y 0
                lappend shifted $segment
            }
            set above [pins_of $shifted $facing]
        }
        set plan [route $channel $below $above $y]
        set y [dict get $plan y_top]
        if {[llength $upper]} {
            set row [dict get $rows $rowname]
            set y_next [place_row row $y]
            dict set rows $rowname $row
            # Row above placed
            set id [dict get $plan first_above]
            foreach pin [pins_of $row $facing] {
                dict set pin id $id
                dict set plan pins $id $pin
                incr id
            }
            set below [pins_of $row [expr {$facing eq "down" ? "up" : "down"}]]
            set y $y_next
        }
        lappend plans $plan
        if {[info exists ::env(LAYOUT_DEBUG)]} {
            puts "CHANNEL $channel y [format %.3f [dict get $plan y_bottom]] to [format %.3f [dict get $plan y_top]], tracks [dict get $plan assignment], twists [dict get $plan twists]"
            foreach stub [dict get $plan stubs] { puts "  stub $stub" }
        }
    }

    # N-WELL AND ITS TAP
    set tap_y1 $y
    set tap_y2 [expr {$tap_y1 + [rule tap_width]}]
    set ntap_y [expr {($tap_y1 + $tap_y2) / 2.0}]
    set pmos [dict get $rows pmos]
    set pbottom 1e9
    foreach segment $pmos {
        # Generator's own n-well reaches the gate contacts
        set shape [shape $segment]
        set pbottom [expr {min($pbottom, [dict get $segment y] + [dict get $shape pad_y] - [rule contact] / 2.0 - [rule contact_poly])}]
    }
    set well_y1 [expr {$pbottom - [rule nwell_pdiff]}]
    set well_y2 [expr {$tap_y2 + [rule nwell_ntap]}]
    set tap_x [expr {$well_x - [rule nwell_ntap]}]
    well_tap [expr {-$tap_x}] $tap_y1 $tap_x $tap_y2
    rectangle nwell [expr {-$well_x}] $well_y1 $well_x $well_y2
    set latch_top -1e9
    foreach segment [dict get $rows latch] {
        set latch_top [expr {max($latch_top, [dict get $segment y] + [dict get [shape $segment] y2])}]
    }
    if {$well_y1 - $latch_top < [rule nwell_ndiff] - 1e-9} {
        error "the n-well comes within [rule nwell_ndiff] um of the latch NMOS"
    }

    # DEVICES
    dict for {name row} $rows {
        foreach segment $row {
            place_device $segment
        }
    }
    dict for {name row} $rows {
        foreach segment $row {
            draw_gates $segment
        }
    }

    # ROUTING
    set spans {}
    foreach plan $plans {
        dict set spans [dict get $plan name] [draw_channel $plan]
    }
    # Metal3 columns
    set half [column_half]
    dict for {key xs} $columns {
        set levels {}
        foreach plan $plans {
            foreach wire [dict get $plan wires] {
                if {[dict get $wire key] eq $key} {
                    lappend levels [lindex [dict get $plan levels] [dict get $plan assignment $key]]
                }
            }
        }
        set reach [expr {[rule via2] / 2.0 + [rule via2_m3_end]}]
        foreach x $xs {
            rectangle m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$levels] - $reach}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$levels] + $reach}]
        }
    }
    variable centroid_report [centroids [dict create A [dict get $rows input_a] B [dict get $rows input_b]]]

    variable variant_name
    if {$variant_name eq "boosted"} {
        boost_gates_to_clk $plans
    }

    # GUARD RING
    set ring_top [grid_up [expr {$well_y2 + [rule nwell_ptap] + [margin ring_gap]}]]
    set outer [expr {$ring_inner + $ring_width}]
    guard_ring [expr {-$outer}] 0 $outer [expr {$ring_top + $ring_width}]
    variable bbox [list [expr {-$outer}] 0 $outer [expr {$ring_top + $ring_width}]]

    # PORTS
    label_on VSS m1 -1 0 1 $ring_width
    label_on VDD m1 -1 $tap_y1 1 $tap_y2
    foreach {net channel} {CLK channel0 INP channel2 INN channel2 OUTP channel5 OUTN channel5} {
        set found 0
        dict for {key span} [dict get $spans $channel] {
            if {[net_of $key] eq $net && !$found} {
                label_on $net m2 {*}$span
                set found 1
            }
        }
        if {!$found} {
            error "port $net has no track in channel $channel to carry its label"
        }
    }

    # FLAT GDS
    select clear
    flatten $top
    load $top
    file mkdir [file dirname $gds_path]
    gds write $gds_path
}

# BOOST GATES TO CLK
# The boost gates' own track (BOOST_CLK) crosses the CLK column, and this via2 alone joins them.
proc layout::boost_gates_to_clk {plans} {
    variable columns
    set joined 0
    foreach plan $plans {
        foreach wire [dict get $plan wires] {
            if {[dict get $wire net] ne "BOOST_CLK"} continue
            set y [lindex [dict get $plan levels] [dict get $plan assignment [dict get $wire key]]]
            via2 [dict get $columns CLK] $y
            incr joined
        }
    }
    if {$joined != 1} {
        error "the boost gates' track should meet the CLK column once, not $joined times"
    }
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

# ------------------------------------------------------------------------------------------------ MAIN

# Environment: LAYOUT_SIZES, LAYOUT_VARIANT (boosted or standard) and LAYOUT_GDS, paths from the project's root
proc layout::main {} {
    variable root
    variable bbox
    set env_sizes [expr {[info exists ::env(LAYOUT_SIZES)] ? $::env(LAYOUT_SIZES) : "design/sky130/strongarm_boosted.sizes.tcl"}]
    set variant [expr {[info exists ::env(LAYOUT_VARIANT)] ? $::env(LAYOUT_VARIANT) : "boosted"}]
    set sizes_path [file normalize [file join $root $env_sizes]]
    setup $sizes_path $variant
    variable kit
    variable top
    set gds "build/[dict get $kit name]/$top.gds"
    if {[info exists ::env(LAYOUT_GDS)]} {
        set gds $::env(LAYOUT_GDS)
    }
    set gds [file normalize [file join $root $gds]]
    set build [file normalize [file join $root build]]
    if {[string first $build/ $gds] != 0} {
        error "the GDS goes under build/, not to $gds"
    }
    build $gds
    if {[feedback count] > 0} {
        error "Magic reported [feedback count] problems while drawing"
    }
    lassign $bbox x1 y1 x2 y2
    puts "LAYOUT $top: [format %.3f [expr {$x2 - $x1}]] x [format %.3f [expr {$y2 - $y1}]] um = [format %.1f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2, written to $gds"
    variable centroid_report
    set text {}
    dict for {unit xy} $centroid_report {
        lappend text "$unit ([format %.3f [expr {abs([lindex $xy 0]) < 5e-4 ? 0.0 : [lindex $xy 0]}]], [format %.3f [lindex $xy 1]])"
    }
    puts "LAYOUT gate-area centroids of the input rows (x from the axis, y in the cell, um): [join $text {, }]"
}

if {[catch {layout::main} message]} {
    puts stderr "generate.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
