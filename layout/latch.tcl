# Latch block: the latch pairs, the reset PMOS and the output inverters above the input row

# ------------------------------------------------------------------------------------------------ ROWS

# Half of the block, from the axis out
# The NMOS row has its gates up and the PMOS row its latch and inverter gates down, so that every gate of the
# latch and the inverters meets in the gap between the rows. The reset gates face up, where CLK runs along the
# top of the block, away from the latch nodes. Each device keeps its drain towards the node it serves.
proc layout::latch_rows {} {
    # The latch and inverter drains take their metal1 at the gap, so that each node's strap only crosses it
    set plan {
        LATCHN_L latch_n     {DP LP 0}   LN  up   odd_top
        INVN_L   inverter_n  {VSS OUTP 1} LP  up   even_top
        LATCHP_L latch_p     {VDD LP 0}  LN  down odd_bottom
        RESETL_L reset_latch {VDD LP 0}  CLK up   {}
        INVP_L   inverter_p  {VDD OUTP 1} LP  down even_bottom
        RESETD_L reset_drain {VDD DP 0}  CLK up   {}
    }
    set left {}
    foreach {name device nets gate gates drain_end} $plan {
        lassign $nets source drain reversed
        set sizes_of [device $device]
        set nf [dict get $sizes_of fingers]
        set strips [source_drain $nf $source $drain]
        # Inverter drains face out, to their output strap
        if {$reversed} { set strips [lreverse $strips] }
        dict set left $name [segment $name [dict get $sizes_of model] [dict get $sizes_of w] [dict get $sizes_of l] $nf \
            $strips [list [list 0 [expr {$nf - 1}] $gate]] $gates]
        if {$drain_end ne ""} { dict set left $name drain_end $drain_end }
    }
    # Distance of each device's reference from the axis
    set half {}
    dict for {name segment} $left {
        set shape [shape $segment]
        dict set half $name [list [dict get $shape x1] [dict get $shape x2]]
    }
    set latch [expr {max([lindex [dict get $half LATCHN_L] 1], [lindex [dict get $half LATCHP_L] 1]) + [margin centre_gap] / 2.0}]
    set latch [expr {max($latch, [cross_offset] + [latch_margin])}]
    # The latch devices' strips keep the metal1 spacing from the outer jogs of the gate crossing
    foreach name {LATCHN_L LATCHP_L} {
        set latch [expr {max($latch, [lindex [dict get $half $name] 1] + [latch_outer] + [rule via1] / 2.0 + [rule m1_space])}]
    }
    set reset [expr {$latch - [lindex [dict get $half LATCHP_L] 0] + [space_of $left LATCHP_L RESETL_L] + [lindex [dict get $half RESETL_L] 1]}]
    set inverter [expr {max($reset - [lindex [dict get $half RESETL_L] 0] + [space_of $left RESETL_L INVP_L] + [lindex [dict get $half INVP_L] 1],
        $latch - [lindex [dict get $half LATCHN_L] 0] + [space_of $left LATCHN_L INVN_L] + [lindex [dict get $half INVN_L] 1])}]
    set drain [expr {$inverter - [lindex [dict get $half INVP_L] 0] + [space_of $left INVP_L RESETD_L] + [lindex [dict get $half RESETD_L] 1]}]
    set place [dict create LATCHN_L $latch LATCHP_L $latch RESETL_L $reset INVN_L $inverter INVP_L $inverter RESETD_L $drain]
    set rows {latch {} pmos {}}
    dict for {name segment} $left {
        dict set segment x [on_grid [expr {-[dict get $place $name]}]]
        set right [mirrored $segment [string map {_L _R} $name]]
        dict set right x [on_grid [expr {[dict get $place $name]}]]
        set row [expr {[string match *N_L $name] ? "latch" : "pmos"}]
        dict lappend rows $row $segment $right
    }
    return $rows
}

# Diffusion spacing of two devices
proc layout::space_of {segments a b} {
    set same [expr {[dict get [dict get $segments $a] model] eq [dict get [dict get $segments $b] model]}]
    return [expr {$same ? [margin device_gap] : max([margin device_gap], [rule vt_space])}]
}

# The crossing of the latch gates
# Each latch node reaches the far latch's gates through a metal1 riser at cross_offset from the axis. Between the
# risers the two nodes cross as the twists of the channels do, on two levels between the gate levels: LP rises on a
# metal1 jog at -latch_outer from the NMOS gate level to the lower one, crosses it on metal2 and rises on a jog at
# +latch_inner to the PMOS gate level; LN is its mirror image, crossing on the upper level. Each node then carries the
# same length on metal1 and metal2 and the same count of via1 inside the crossing, and the two differ only in the
# level that they cross on.
# The inner jogs of the two nodes face each other on the PMOS gate level, a metal2 spacing apart
proc layout::latch_inner {} {
    return [grid_up [expr {max([rule via1] / 2.0 + [rule m1_space] / 2.0, [via1_m2_half] + [rule m2_space] / 2.0)}]]
}

proc layout::latch_outer {} {
    return [grid_up [expr {[latch_inner] + [rule via1] + [rule m1_space]}]]
}

proc layout::cross_offset {} {
    return [grid_up [expr {[latch_outer] + [rule via1] / 2.0 + max([stub_half], [rule via1] / 2.0) + [rule m1_space]}]]
}

# Pitch of the gate levels and the two crossing levels between them, a via1 pad and the metal2 spacing
proc layout::latch_jog {} {
    return [grid_up [expr {[rule via1] + [rule m2_space]}]]
}

# From the crossing's via to the far latch's strap, two grid steps over the metal2 spacing
proc layout::latch_margin {} {
    return [grid_up [expr {2 * [via1_m2_half] + [rule m2_space] + 0.01}]]
}

proc layout::via1_m2_half {} {
    return [expr {[rule via1] / 2.0 + [rule via1_end]}]
}

# Inverter gate landing, inward of the gate contact
# The landing via keeps the metal2 spacing from the output strap on the inverter's outer strip.
proc layout::landing_offset {} {
    return 0.15
}

# Reset gate via stack, inward of the gate contact and clear of the VDD riser on the source
proc layout::clock_offset {} {
    return 0.3
}

proc layout::segment_named {rows name} {
    foreach row [dict values $rows] {
        foreach segment $row {
            if {[dict get $segment name] eq $name} { return $segment }
        }
    }
    error "the latch block has no device $name"
}

# Pins of the latch row that face the channel below
# The latch nodes and outputs join inside the block and the inverter sources run out to the guard ring, so only
# the latch sources on DP and DN go down, and a riser from each reset_drain's drain comes down beside the
# inverters.
proc layout::latch_pins {row} {
    set pins {}
    foreach pin [pins_of $row down] {
        if {[dict get $pin net] in {DP DN}} { lappend pins $pin }
    }
    variable latch_floor
    variable latch_risers
    foreach {net x} $latch_risers {
        lappend pins [dict create net $net kind strip x $x y $latch_floor device RISER_$net]
    }
    return $pins
}

# Riser x of each reset_drain's drain, before placement
proc layout::riser_positions {pmos} {
    set result {}
    foreach name {RESETD_L RESETD_R} {
        set segment [segment_named [list pmos $pmos] $name]
        set net [expr {$name eq "RESETD_L" ? "DP" : "DN"}]
        lappend result $net [lindex [strip_xs $segment $net] 0]
    }
    return $result
}

proc layout::strip_xs {segment net} {
    set shape [shape $segment]
    set xs {}
    foreach x [dict get $shape strips] strip [dict get $segment strips] {
        if {$strip eq $net} { lappend xs [on_grid [expr {[dict get $segment x] + $x}]] }
    }
    return $xs
}

# ------------------------------------------------------------------------------------------------ PLACEMENT

# Drop of the inverter's source via below its pin
# The VSS line runs out under the output strip's via on the same strip pair, a metal2 spacing below it.
proc layout::source_drop {segment} {
    lassign [dict get [shape $segment] strip_y] low high
    set apart [expr {$high - $low - [rule contact]}]
    return [grid_up [expr {max(0.0, 2 * [via1_m2_half] + [rule m2_space] - $apart)}]]
}

# Latch row above y, diffusion tops level, so that the gate contacts line up
proc layout::place_latch_row {row_name y} {
    upvar $row_name row
    variable latch_floor $y
    set reach 0
    set offsets {}
    foreach segment $row {
        set shape [shape $segment]
        set pin [expr {[lindex [dict get $shape strip_y] 0] + [rule contact] / 2.0}]
        if {[string match INVN_* [dict get $segment name]]} {
            set pin [expr {$pin - [source_drop $segment]}]
        }
        set bottom [expr {min([dict get $shape y1], $pin - [via1_m2_half])}]
        set reach [expr {max($reach, [dict get $shape y2] - $bottom)}]
        lappend offsets [expr {[dict get $shape pad_y] - [dict get $shape y2]}]
    }
    if {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets] > 1e-6} {
        error "the latch row's gate contacts do not line up: offsets $offsets from the diffusion tops"
    }
    set top [grid_up [expr {$y + $reach}]]
    set placed {}
    foreach segment $row {
        dict set segment y [on_grid [expr {$top - [dict get [shape $segment] y2]}]]
        lappend placed $segment
    }
    set row $placed
    return $top
}

# PMOS row above the latch row, diffusion bottoms level
# The n-well keeps nwell_ndiff from the latch row and nwell_pdiff below the lowest gate contact, and the two gate
# levels keep a via pitch and the poly spacing between them.
proc layout::place_pmos_row {row_name diffusion_top gate_level} {
    upvar $row_name row
    set pad_half [expr {[rule contact] / 2.0 + [rule contact_poly]}]
    set below 0
    foreach segment $row {
        set shape [shape $segment]
        if {[dict get $segment gates] eq "down"} {
            set below [expr {max($below, [dict get $shape y1] - [dict get $shape pad_y] + $pad_half)}]
        }
    }
    # Gate contacts of the two rows face each other, a poly spacing apart
    # The latch gates cross on two levels between the gate levels
    set pitch [expr {max(3 * [latch_jog], 2 * $pad_half + [rule poly_space])}]
    set bottom [grid_up [expr {max($diffusion_top + [rule nwell_ndiff] + [rule nwell_pdiff] + $below,
        $gate_level + $pitch + $below - $pad_half)}]]
    set placed {}
    foreach segment $row {
        dict set segment y [on_grid [expr {$bottom - [dict get [shape $segment] y1]}]]
        lappend placed $segment
    }
    set row $placed
    return [expr {$bottom - $below}]
}

# Pins of a row on one side, the latch row's own below
proc layout::row_pins {rowname row facing} {
    if {$rowname eq "latch" && $facing eq "down"} {
        return [latch_pins $row]
    }
    return [pins_of $row $facing]
}
