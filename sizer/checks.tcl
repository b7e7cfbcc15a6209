# ngspice checks of the sizing engine's short list, their corrections, and the sizes-level faults

# CHECKS
# Schematic runs of one design: the decision bench at the slow corners (sign and time, every measured cycle), energy
# and leakage at ff_hot, and gate shifts at tt of the boost and latch NMOS pairs, whose sensitivities the
# calibration fits. The other pairs keep the phase model (input 1, the rest 0) to save a run each: the input
# measured 1.00 at every calibration point so far, and latch PMOS and reset pairs under 0.1, which with their
# Pelgrom sigmas is under 0.5 % of the variance.
# Energy runs on the schematic with the wiring table's capacitors, so that its correction also covers the
# energy model's error on the wiring; the wiring is then the table's alone.
proc engine::check_jobs {label sizes folder} {
    variable script
    set netlist [netlist_file $label $sizes $folder]
    set wired [netlist_file $label $sizes $folder 1]
    set jobs {}
    foreach {bench corner} {decision ss_cold decision ss_hot energy ff_hot leakage ff_hot} {
        set deck [expr {$bench eq "energy" ? $wired : $netlist}]
        lappend jobs [bench_job $label.$bench $sizes $deck $bench $corner $folder]
    }
    foreach pair $engine::shifted {
        set run [file join [file normalize $folder] $label.shift.$pair]
        lappend jobs [list $label.shift.$pair [join [list [list source $script] \
            [list offset::sensitivity $sizes tt $pair $run p]] \n]]
    }
    return $jobs
}

# Figures of a design's checks from the parallel results: row to corner to ngspice figure, and sensitivities
proc engine::check_figures {label results} {
    set figures [dict create]
    foreach {bench corner names} {
        decision ss_cold {tdec_ps decision_time cm_ratio cm_ratio}
        decision ss_hot  {tdec_ps decision_time cm_ratio cm_ratio}
        energy   ff_hot  {energy_fj energy}
        leakage  ff_hot  {leakage_na leakage}
    } {
        set printed [dict get $results $label.$bench.$corner]
        foreach {name row} $names {
            dict set figures $row $corner [expr {[dict exists $printed $name] ? [dict get $printed $name] : ""}]
        }
    }
    foreach pair $engine::shifted {
        dict set figures sensitivities $pair [dict get $results $label.shift.$pair]
    }
    return $figures
}

# A design passes its check when every decision run decided correctly and printed its figures
proc engine::decided {figures} {
    foreach row {decision_time cm_ratio energy leakage} {
        dict for {corner value} [dict get $figures $row] {
            if {![string is double -strict $value]} {
                return 0
            }
        }
    }
    return 1
}

# Corrections of one checked design, row to corner to ngspice over model on the schematic, or their
# difference for the added rows
proc engine::own_corrections {sizes figures} {
    variable added
    set own [dict create]
    foreach row {decision_time cm_ratio energy leakage} {
        dict for {corner value} [dict get $figures $row] {
            if {[string is double -strict $value]} {
                set model [model $sizes $row $corner [expr {$row in $engine::wired_rows}]]
                dict set own $row $corner [expr {$row in $added ? $value - $model : $value / $model}]
            }
        }
    }
    return $own
}

# Corrections of all checked designs: the geometric mean of their factors at each corner and over corners,
# and the plain mean of the differences
proc engine::fit_corrections {owns} {
    variable added
    set fitted [dict create]
    foreach row {decision_time cm_ratio energy leakage} {
        set mean [expr {$row in $added ? "arithmetic_mean" : "geometric_mean"}]
        set all {}
        set by_corner [dict create]
        foreach own $owns {
            if {![dict exists $own $row]} continue
            dict for {corner factor} [dict get $own $row] {
                dict lappend by_corner $corner $factor
                lappend all $factor
            }
        }
        dict for {corner factors} $by_corner {
            dict set fitted $row $corner [$mean $factors]
        }
        if {[llength $all]} {
            dict set fitted $row mean [$mean $all]
        }
    }
    return $fitted
}

proc engine::arithmetic_mean {values} {
    if {![llength $values]} {
        error "a mean of no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "correction $value is not a number"
        }
    }
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

proc engine::geometric_mean {values} {
    if {![llength $values]} {
        error "a mean of no values"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "factor $value is not a positive number"
        }
        set sum [expr {$sum + log($value)}]
    }
    return [expr {exp($sum / [llength $values])}]
}

# Offset calibration from the checked designs' gate shifts at tt, for the pairs that were shifted
proc engine::fit_offset {checked} {
    set points {}
    foreach {label entry} $checked {
        set sizes [dict get $entry sizes]
        set vcm [expr {[nodes::vdd $sizes tt] / 2}]
        lappend points [dict create label $label corner tt measured [dict get $entry figures sensitivities] \
            model [offset::model $sizes tt $vcm 0]]
    }
    return [offset::fit $points $engine::shifted]
}

# FAULTS
# The sizes-level faults of the specification applied to a design below the sizes reader, with the row that
# each must break
proc engine::faulted {sizes fault} {
    switch -- $fault {
        tail_quarter {
            dict set sizes devices tail w [expr {[dict get $sizes devices tail w] / 4.0}]
        }
        boost_min_width {
            set model [dict get $sizes devices boost model]
            dict set sizes devices boost fingers 1
            dict set sizes devices boost w [dict get $sizes kit models $model min_w]
        }
        default {
            error "no sizes-level fault $fault"
        }
    }
    return $sizes
}

proc engine::decision_job {label sizes corner folder} {
    return [bench_job $label $sizes [netlist_file $label $sizes $folder] decision $corner $folder]
}

# The schematic netlist of a design in folder, with the wiring table's capacitors if wired
proc engine::netlist_file {label sizes folder {wired 0}} {
    set netlist [file join [file normalize $folder] $label[expr {$wired ? ".wired" : ""}].spice]
    file mkdir $folder
    set text [netlist::write $sizes boosted]
    if {$wired} {
        set text [wired $sizes $text]
    }
    set channel [open $netlist w]
    puts $channel $text
    close $channel
    return $netlist
}

# A netlist with one capacitor for each pair of the wiring table, inside its subcircuit
proc engine::wired {sizes text} {
    set lines {}
    set index 0
    foreach row [wiring::couplings [dict get $sizes kit name] $sizes] {
        lassign $row net partner farads
        if {$farads <= 0} continue
        lappend lines [format "CWIRE%d %s %s %.6e" [incr index] $net $partner $farads]
    }
    if {![regexp -lineanchor {^\.ends\M} $text] || !$index} {
        error "no subcircuit end or no wiring to add in the netlist of [dict get $sizes cell]"
    }
    return [regsub -lineanchor {^\.ends\M} $text "[join $lines \n]\n.ends"]
}

# One bench run at one corner, as a job of ngspice::parallel labelled LABEL.CORNER
proc engine::bench_job {label sizes netlist bench corner folder} {
    variable script
    set run [file join [file normalize $folder] $label.$corner]
    return [list $label.$corner [join [list [list source $script] [list bench::run [dict get $sizes kit name] \
        $corner [file join $sizes::root benches $bench.sp] [list $netlist] $run]] \n]]
}
