# Plot of the offset study: offset sigma against energy and against decision time, scaled to the kit

# AXES
# Range and ticks that hold every value with a margin, at a step of 1, 2, 2.5 or 5 times a power of ten that
# gives about count steps
proc study::axis {values count} {
    if {![llength $values]} {
        error "no values to scale an axis to"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "axis value '$value' is not a number"
        }
    }
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    # One value alone still needs a range
    if {$greatest - $least < 1e-9} {
        set greatest [expr {$least + max(1.0, abs($least) / 10)}]
    }
    # A margin of 3 % keeps a limit or a point at the end of the values off the frame, and a range of values
    # that are none of them negative starts at 0 at the lowest
    set margin [expr {0.03 * ($greatest - $least)}]
    set least [expr {$least >= 0 ? max(0.0, $least - $margin) : $least - $margin}]
    set greatest [expr {$greatest + $margin}]
    set wanted [expr {($greatest - $least) / double($count)}]
    set power [expr {10 ** floor(log10($wanted))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $wanted * (1 - 1e-9)} break
    }
    set low [expr {floor($least / $step + 1e-9) * $step}]
    set high [expr {ceil($greatest / $step - 1e-9) * $step}]
    set ticks {}
    for {set index 0} {$low + $index * $step <= $high + $step / 1000} {incr index} {
        lappend ticks [format %g [expr {$low + $index * $step}]]
    }
    return [dict create low $low high $high ticks $ticks]
}

# Two panels, energy and decision time at their worst corners against offset sigma at tt, each with its own front
# (a dict of figure to points). The x axes hold the shown designs, the panel's front, the attempts and the limit;
# the offset axis holds both fronts, the attempts and the limit from 0, and leaves out designs above it.
proc study::panels {shown fronts attempts limits} {
    set offsets [lmap point [concat {*}[dict values $fronts] $attempts] {dict get $point offset}]
    set y [axis [concat 0 $offsets [dict get $limits offset_sigma]] 8]
    set panels {}
    foreach {figure row label} {
        energy energy "energy at its worst corner (fJ)"
        time decision_time "decision time at its worst corner (ps)"
    } {
        set front [dict get $fronts $figure]
        set x [axis [concat [lmap point [concat $shown $front $attempts] {dict get $point $figure}] \
            [dict get $limits $row]] 6]
        lappend panels [dict create figure $figure x_label $label x_low [dict get $x low] x_high [dict get $x high] \
            x_limit [dict get $limits $row] x_ticks [dict get $x ticks] y_high [dict get $y high] \
            y_ticks [dict get $y ticks] y_limit [dict get $limits offset_sigma] points $shown front $front]
    }
    return $panels
}

# PLOT
proc study::svg {panels attempts} {
    variable width
    variable height
    set lines [list "<!-- Written by make study (tclsh sizer/study.tcl); edit sizer/study.tcl, not this file -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"]
    set panel_width [expr {$width / 2}]
    set index 0
    foreach panel $panels {
        dict with panel {}
        set left [expr {$index * $panel_width + 50}]
        set right [expr {($index + 1) * $panel_width - 15}]
        set top 20
        set bottom [expr {$height - 45}]
        set x_of [list apply {{low high left right value} {expr {$left + double($value - $low) / ($high - $low) * ($right - $left)}}} $x_low $x_high $left $right]
        set y_of [list apply {{low high top bottom value} {expr {$bottom - double($value - $low) / ($high - $low) * ($bottom - $top)}}} 0 $y_high $top $bottom]
        lappend lines "<rect x=\"$left\" y=\"$top\" width=\"[expr {$right - $left}]\" height=\"[expr {$bottom - $top}]\" fill=\"none\" stroke=\"black\"/>"
        foreach tick $x_ticks {
            set x [format %.1f [{*}$x_of $tick]]
            lappend lines "<text x=\"$x\" y=\"[expr {$bottom + 14}]\" text-anchor=\"middle\">$tick</text>"
        }
        foreach tick $y_ticks {
            set y [format %.1f [{*}$y_of $tick]]
            lappend lines "<text x=\"[expr {$left - 6}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">$tick</text>"
        }
        lappend lines "<text x=\"[expr {($left + $right) / 2}]\" y=\"[expr {$height - 12}]\" text-anchor=\"middle\">$x_label</text>"
        lappend lines "<text x=\"14\" y=\"[expr {($top + $bottom) / 2}]\" transform=\"rotate(-90 14 [expr {($top + $bottom) / 2}])\" text-anchor=\"middle\">offset sigma at tt (mV)</text>"
        # Limits
        set x [format %.1f [{*}$x_of $x_limit]]
        set y [format %.1f [{*}$y_of $y_limit]]
        lappend lines "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"$bottom\" stroke=\"red\" stroke-dasharray=\"4 3\"/>"
        lappend lines "<line x1=\"$left\" y1=\"$y\" x2=\"$right\" y2=\"$y\" stroke=\"red\" stroke-dasharray=\"4 3\"/>"
        # Scanned designs, the front and the attempts, within the panel's ranges
        set inside [list apply {{figure low high top point} {
            expr {[dict get $point $figure] >= $low && [dict get $point $figure] <= $high && [dict get $point offset] <= $top}
        }} $figure $x_low $x_high $y_high]
        set points [lmap point $points {expr {[{*}$inside $point] ? $point : [continue]}}]
        set front [lmap point $front {expr {[{*}$inside $point] ? $point : [continue]}}]
        set shown [lmap point $attempts {expr {[{*}$inside $point] ? $point : [continue]}}]
        foreach point $points {
            lappend lines [format "<circle cx=\"%.1f\" cy=\"%.1f\" r=\"2\" fill=\"#bbbbbb\"/>" \
                [{*}$x_of [dict get $point $figure]] [{*}$y_of [dict get $point offset]]]
        }
        set path {}
        foreach point $front {
            lappend path [format "%.1f,%.1f" [{*}$x_of [dict get $point $figure]] [{*}$y_of [dict get $point offset]]]
        }
        lappend lines "<polyline points=\"[join $path { }]\" fill=\"none\" stroke=\"#555555\"/>"
        foreach attempt $shown {
            set x [format %.1f [{*}$x_of [dict get $attempt $figure]]]
            set y [format %.1f [{*}$y_of [dict get $attempt offset]]]
            lappend lines "<rect x=\"[expr {$x - 3.5}]\" y=\"[expr {$y - 3.5}]\" width=\"7\" height=\"7\" fill=\"black\"/>"
            lappend lines "<text x=\"[expr {$x + 6}]\" y=\"[expr {$y - 5}]\">[dict get $attempt name]</text>"
        }
        incr index
    }
    lappend lines "</svg>"
    return [join $lines \n]
}
