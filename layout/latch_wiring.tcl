# Wiring of the latch block: node straps, the gate crossing, supplies and CLK

# ------------------------------------------------------------------------------------------------ LEVELS

# Contact level of a strip's pin, at its bottom or top end
proc layout::pin_level {segment end} {
    set shape [shape $segment]
    lassign [dict get $shape strip_y] low high
    set half [expr {[rule contact] / 2.0}]
    return [expr {[dict get $segment y] + ($end eq "bottom" ? $low + $half : $high - $half)}]
}

proc layout::gate_level {segment} {
    return [expr {[dict get $segment y] + [dict get [shape $segment] pad_y]}]
}

# Gate contact x of a segment's only gate group
proc layout::gate_xs {segment} {
    set shape [shape $segment]
    lassign [gate_bar $segment $shape [lindex [dict get $segment groups] 0]] left right pad_y positions
    return [lmap x $positions {expr {[dict get $segment x] + $x}}]
}

# Metal2 strap of a given half width
proc layout::m2_bar {x1 y1 x2 y2 half} {
    rectangle m2 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Vertical metal2 strap through levels {y half_height}
# Two joints closer than the metal2 spacing are filled at the via width, so that no notch stays between them.
proc layout::strap {x levels half} {
    set levels [lsort -real -index 0 $levels]
    m2_bar $x [lindex $levels 0 0] $x [lindex $levels end 0] $half
    set pad [expr {[rule via1] / 2.0}]
    foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] {
        lassign $lower y1 half1
        lassign $upper y2 half2
        if {($y2 - $half2) - ($y1 + $half1) < [rule m2_space] - 1e-9} {
            rectangle m2 [expr {$x - $pad}] $y1 [expr {$x + $pad}] $y2
        }
    }
}

# Metal1 from one gate contact row to x, as wide as the row's metal1
proc layout::gate_reach {segment x} {
    set xs [gate_xs $segment]
    set y [gate_level $segment]
    set half [expr {[rule mcon] / 2.0 + [rule mcon_m1]}]
    set from [expr {$x < [lindex $xs 0] ? [lindex $xs end] : [lindex $xs 0]}]
    m1 [expr {min($from, $x) - $half}] [expr {$y - $half}] [expr {max($from, $x) + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------------------------ BLOCK

# Top of the PMOS row's reach: diffusion, gate contacts and metal that the n-well tap keeps its spacing from
proc layout::pmos_top {pmos} {
    set top -1e9
    set pad_half [expr {[rule contact] / 2.0 + [rule contact_li]}]
    foreach segment $pmos {
        set shape [shape $segment]
        set y [dict get $segment y]
        set top [expr {max($top, $y + [dict get $shape y2] + [rule diff_space], $y + [lindex [dict get $shape poly_y] 1] + [rule diff_space])}]
        if {[dict get $segment gates] eq "up"} {
            set top [expr {max($top, $y + [dict get $shape pad_y] + $pad_half + [rule li_space], [gate_level $segment] + [via1_m2_half] + [rule m1_space])}]
        } else {
            set top [expr {max($top, [pin_level $segment top] + [via1_m2_half] + [rule m1_space])}]
        }
    }
    return [grid_up $top]
}

# Wiring of both halves
# Returns the metal2 box of each output strap, for the port labels, and the CLK level and the x of each end of the
# CLK line on each side.
proc layout::latch_wiring {rows tap_y clock_x ring_x} {
    # Straps at the metal2 width, widened only under their vias
    set strap_half [expr {[rule m2_width] / 2.0}]
    set cross [cross_offset]
    set stub [stub_half]
    set outputs {}
    set clock {}
    foreach side {L R} sign {-1 1} own {LP LN} out {OUTP OUTN} drain {DP DN} {
        set latch_n [segment_named $rows LATCHN_$side]
        set latch_p [segment_named $rows LATCHP_$side]
        set reset_latch [segment_named $rows RESETL_$side]
        set reset_drain [segment_named $rows RESETD_$side]
        set inverter_n [segment_named $rows INVN_$side]
        set inverter_p [segment_named $rows INVP_$side]

        # LATCH NODE STRAP
        set strap_x [dict get $latch_n x]
        set levels {}
        foreach {segment end} [list $latch_n top $latch_p bottom] {
            set y [pin_level $segment $end]
            set on_strap 0
            foreach x [strip_xs $segment $own] {
                via1 $x $y along
                m2_bar $x $y $strap_x $y $strap_half
                if {abs($x - $strap_x) < 1e-6} { set on_strap 1 }
            }
            lappend levels [list $y [expr {$on_strap ? [via1_m2_half] : $strap_half}]]
        }
        strap $strap_x $levels $strap_half

        # GATES OF EACH COLUMN
        set low [gate_level $latch_n]
        set high [gate_level $latch_p]
        set riser [expr {$sign * $cross}]
        gate_reach $latch_n $riser
        gate_reach $latch_p $riser
        m1 [expr {$riser - $stub}] $low [expr {$riser + $stub}] $high
        set pad [lindex [gate_xs $inverter_n] 0]
        set landing [expr {$pad - $sign * [landing_offset]}]
        m1 [expr {$pad - $stub}] [gate_level $inverter_n] [expr {$pad + $stub}] [gate_level $inverter_p]
        gate_reach $inverter_n $landing

        # NODE TO THE CROSSING
        # Each node runs at the NMOS gate level from its own inverter's gates past its outer jog of the crossing to
        # the inner jog's place, as far in as its twin's run at the PMOS gate level, so that both crossing levels
        # lie between the same runs of the two nodes.
        set jog [expr {$sign * [latch_inner]}]
        via1 $landing $low
        m2_bar $landing $low $jog $low $strap_half
        m2_bar [expr {$sign * [latch_outer]}] $low $jog $low [expr {[rule via1] / 2.0}]

        # RESET DRAIN DOWN TO THE NODE
        set y [pin_level $reset_latch bottom]
        foreach x [strip_xs $reset_latch $own] {
            via1 $x $y along
            m2_bar $x $y $x $low $strap_half
        }

        # OUTPUT STRAP
        set ends {}
        foreach {segment end} [list $inverter_n top $inverter_p bottom] {
            set y [pin_level $segment $end]
            foreach x [strip_xs $segment $out] {
                via1 $x $y along
                lappend ends $x $y
            }
        }
        lassign $ends x1 y1 x2 y2
        m2_bar $x1 $y1 $x2 $y2 $strap_half
        dict set outputs $out [list [expr {min($x1, $x2) - $strap_half}] [expr {min($y1, $y2)}] [expr {max($x1, $x2) + $strap_half}] [expr {max($y1, $y2)}]]

        # VDD
        foreach segment [list $latch_p $inverter_p] {
            foreach x [strip_xs $segment VDD] {
                m1_stub $x [pin_level $segment top] $tap_y
            }
        }
        foreach segment [list $reset_latch $reset_drain] {
            foreach x [strip_xs $segment VDD] {
                set y [pin_level $segment bottom]
                via1 $x $y along
                via1 $x $tap_y along
                m2_bar $x $y $x $tap_y $strap_half
            }
        }

        # VSS TO THE GUARD RING
        # Metal2 from under the inverter's source, over the drain riser, to the ring's side
        foreach x [strip_xs $inverter_n VSS] {
            set pin [pin_level $inverter_n bottom]
            set y [expr {$pin - [source_drop $inverter_n]}]
            if {$pin - $y > 1e-6} { m1_stub $x $y $pin }
            via1 $x $y along
            via1 [expr {$sign * $ring_x}] $y
            m2_bar $x $y [expr {$sign * $ring_x}] $y $strap_half
            set shield [list [expr {abs($x) + [rule via1] / 2.0}] [expr {$y - [rule via1] / 2.0 - [rule via1_end]}]]
        }

        # DRAIN RISER
        variable latch_floor
        set x [lindex [strip_xs $reset_drain $drain] 0]
        m1_stub $x $latch_floor [pin_level $reset_drain bottom]

        # CLK
        # Each reset gate's via stack sits inward of its contact, clear of the VDD riser on its source.
        set ends [list $clock_x]
        set top -1e9
        foreach segment [list $reset_latch $reset_drain] {
            set x [expr {[lindex [gate_xs $segment] 0] - $sign * [clock_offset]}]
            set y [gate_level $segment]
            gate_reach $segment $x
            via1 $x $y
            via2 $x $y
            lappend ends $x
            set top [expr {max($top, $y)}]
            dict lappend clock $side [list $x $y]
        }
        set half [column_half]
        foreach item [dict get $clock $side] {
            lassign $item x y
            rectangle m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$top + $half}]
        }
        rectangle m3 [expr {[tcl::mathfunc::min {*}$ends] - $half}] [expr {$top - $half}] [expr {[tcl::mathfunc::max {*}$ends] + $half}] [expr {$top + $half}]
        dict set clock level $top
        set clock_x [expr {-$clock_x}]
    }
    # VSS SHIELD
    # A metal2 line at the minimum width hangs from the full width of both inverters' VSS pads across the axis and
    # screens the latch crossing from the twist of channel 3 below. Without it the two crossings couple DN to LP
    # more than DP to LN, which left 1.5 mV of systematic offset at VCM = 0.85 VDD with the wiring's resistance
    # shorted.
    lassign $shield x top
    rectangle m2 [expr {-$x}] [expr {$top - [rule m2_width]}] $x $top
    latch_crossing $low $high
    return [dict create outputs $outputs clock_level [dict get $clock level]]
}

# LATCH CROSSING
# LP, the left node, crosses on the lower of two levels between the gate levels and LN on the upper, each from its
# outer jog at the NMOS gate level to its inner jog and on to the PMOS gate level of the far riser.
proc layout::latch_crossing {low high} {
    set pad [expr {[rule via1] / 2.0}]
    set inner [latch_inner]
    set outer [latch_outer]
    set cross [cross_offset]
    set lower [on_grid [expr {$low + ($high - $low) / 3.0}]]
    set upper [on_grid [expr {$low + 2 * ($high - $low) / 3.0}]]
    foreach {x1 x2 far level} [list -$outer $inner $cross $lower $outer -$inner -$cross $upper] {
        foreach {x y} [list $x1 $low $x1 $level $x2 $level $x2 $high $far $high] { via1 $x $y }
        # A jog shorter than two via1 pads and the metal1 spacing is drawn at the pad width, so that no notch stays
        # between its pads
        foreach {x y1 y2} [list $x1 $low $level $x2 $level $high] {
            set half [expr {$y2 - $y1 < [rule via1] + [rule m1_space] + 2 * [rule via1_end] + 1e-6 ? $pad : [stub_half]}]
            m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        }
        m2_bar $x1 $level $x2 $level $pad
        m2_bar $x2 $high $far $high $pad
    }
    lassign [via1_m1_half] - pad_y
    set reach [expr {$outer + [via1_m2_half]}]
    window latch_crossing [expr {-$reach}] [expr {$low - $pad_y}] $reach [expr {$high + $pad_y}] {m1 via1 m2} \
        LP 0 $lower m2 LN 0 $upper m2
}
