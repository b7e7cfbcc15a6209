# Rule table, drawing primitives and vias of the layout generator

# ------------------------------------------------------------------------------------------------ RULES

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

# Via1, its metal2 ends along x, or with both ends along y for strips a finger pitch apart
proc layout::via1 {x y {ends across}} {
    set half [expr {[rule via1] / 2.0}]
    set end [rule via1_end]
    set x [on_grid $x]
    set y [on_grid $y]
    cut via1 $x $y $half $half
    if {$ends eq "along"} {
        m1 [expr {$x - $half}] [expr {$y - $half - $end}] [expr {$x + $half}] [expr {$y + $half + $end}]
        rectangle m2 [expr {$x - $half}] [expr {$y - $half - $end}] [expr {$x + $half}] [expr {$y + $half + $end}]
        return
    }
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

# ------------------------------------------------------------------------------------------------ CROSSING WINDOWS

# Crossing window on the axis, with a point on a shape of each twin net inside it
proc layout::window {name x1 y1 x2 y2 layers net_a x_a y_a layer_a net_b x_b y_b layer_b} {
    variable windows
    if {abs($x1 + $x2) > 1e-6} {
        error "crossing window $name is not centred on the axis: x $x1 to $x2"
    }
    set box [lmap value [list $x1 $y1 $x2 $y2] {on_grid $value}]
    set probes [list $net_a [on_grid $x_a] [on_grid $y_a] $layer_a $net_b [on_grid $x_b] [on_grid $y_b] $layer_b]
    lappend windows [concat [list window $name] $box [list [join $layers ,]] $probes]
}

# Windows file beside the GDS
proc layout::write_windows {path sizes_path} {
    variable windows
    variable root
    set relative [string range $sizes_path [string length $root/] end]
    set channel [open $path w]
    puts $channel "# Crossing windows of the cell, written by layout/generate.tcl (make layout) from $relative"
    puts $channel "# window NAME X1 Y1 X2 Y2 LAYERS NET_A XA YA LAYER_A NET_B XB YB LAYER_B, in um from the axis"
    foreach line $windows {
        puts $channel [join $line " "]
    }
    close $channel
}
