# Offset model of the comparator: Pelgrom sigma of each device pair times its phase-model sensitivity

set offset_here [file dirname [file normalize [info script]]]
source [file join $offset_here .. gmid mismatch.tcl]
source [file join $offset_here integration.tcl]

namespace eval offset {
    variable script [file normalize [info script]]
    variable pairs {input boost latch_n latch_p reset_latch reset_drain}
    # Pairs whose sensitivity the phase model gives; the calibration scales them by a factor. The others
    # take the measured constant of the calibration, and 0 without one.
    variable modelled {input boost latch_n}
    variable shift_mv -10.0
    # Calibration in use, pair to {factor F} or {constant S}; empty until offset::use
    variable calibration {}
    # Gate-shift runs at once
    variable parallel_runs 3
}

# PAIRS
# Device, W and L of one side of each pair, in um
proc offset::pairs {sizes} {
    variable pairs
    set result [dict create]
    foreach pair $pairs {
        if {![dict exists $sizes devices $pair]} {
            error "sizes have no device $pair, so the pair $pair has no sides"
        }
        set device [dict get $sizes devices $pair]
        foreach key {model units fingers w l} {
            if {![dict exists $device $key]} {
                error "device $pair has no $key"
            }
        }
        foreach key {units fingers w l} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "device $pair: $key $value is not a positive number"
            }
        }
        dict set result $pair [dict create device [dict get $device model] \
            w [expr {[dict get $device units] * [dict get $device fingers] * [dict get $device w]}] \
            l [dict get $device l]]
    }
    return $result
}

# Pelgrom sigma of VGS(A) - VGS(B) of one pair in mV, from the fitted AVT and W, L of one side in um
proc offset::pelgrom {kitname device w l} {
    set avt [gmid::avt $kitname $device]
    foreach value [list $w $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "gate size $value um is not a positive length"
        }
    }
    return [expr {$avt / sqrt($w * $l)}]
}

# PHASE MODEL
# Sensitivity of each pair before calibration: input 1, boost its gm over the input's, latch NMOS one over
# the integration gain, the rest 0
proc offset::model {sizes corner vcm {wiring 1}} {
    set share [boost::share $sizes $corner $vcm]
    set integration [integration::solve $sizes $corner $vcm $wiring]
    set gain [dict get $integration gain]
    if {![string is double -strict $gain] || $gain <= 0} {
        error "integration gain $gain at VCM $vcm V is not positive"
    }
    return [dict create input 1.0 boost [expr {[dict get $share gm_boost] / [dict get $share gm_input]}] \
        latch_n [expr {1.0 / $gain}] latch_p 0.0 reset_latch 0.0 reset_drain 0.0]
}

# Sensitivities with the calibration in use
proc offset::sensitivities {sizes corner vcm {wiring 1}} {
    variable calibration
    set model [model $sizes $corner $vcm $wiring]
    dict for {pair value} $model {
        if {[dict exists $calibration $pair]} {
            lassign [dict get $calibration $pair] kind number
            dict set model $pair [expr {$kind eq "factor" ? $value * $number : $number}]
        }
    }
    return $model
}

# SIGMA
# Predicted offset sigma in mV at VCM = VDD/2, with each pair's term and share of the variance. No ngspice.
proc offset::sigma {sizes corner {wiring 1}} {
    variable calibration
    set kitname [dict get $sizes kit name]
    set vcm [expr {[nodes::vdd $sizes $corner] / 2}]
    set sensitivities [sensitivities $sizes $corner $vcm $wiring]
    set terms [dict create]
    set variance 0.0
    dict for {pair side} [pairs $sizes] {
        set pelgrom [pelgrom $kitname [dict get $side device] [dict get $side w] [dict get $side l]]
        set term [expr {$pelgrom * abs([dict get $sensitivities $pair])}]
        dict set terms $pair [dict create pelgrom_mv $pelgrom sensitivity [dict get $sensitivities $pair] term_mv $term]
        set variance [expr {$variance + $term ** 2}]
    }
    if {$variance <= 0} {
        error "offset variance $variance is not positive"
    }
    set shares [dict create]
    dict for {pair term} $terms {
        dict set shares $pair [expr {[dict get $term term_mv] ** 2 / $variance}]
    }
    return [dict create sigma_mv [expr {sqrt($variance)}] vcm $vcm terms $terms shares $shares \
        largest [largest $shares] calibrated [expr {[dict size $calibration] > 0}]]
}

# Pair with the greatest share; the first of equals
proc offset::largest {shares} {
    if {![dict size $shares]} {
        error "no shares to choose from"
    }
    set best ""
    dict for {pair share} $shares {
        if {![string is double -strict $share]} {
            error "share $share of $pair is not a number"
        }
        if {$best eq "" || $share > [dict get $shares $best]} {
            set best $pair
        }
    }
    return $best
}

# GATE SHIFT
# Netlist with a source of shift_mv in series with the gates of one side of a pair. Side p holds the devices
# on INP, DP and LP, side n their mirror.
proc offset::shifted {sizes pair side shift_mv} {
    if {$side ni {p n}} {
        error "side $side is neither p nor n"
    }
    set instances {}
    foreach {instance name nets} [netlist::instances boosted] {
        if {$name eq $pair} {
            lappend instances $instance
        }
    }
    if {[llength $instances] != 2} {
        error "$pair is not a device pair of the comparator"
    }
    set instance [lindex $instances [expr {$side eq "n"}]]
    set gates {}
    set lines {}
    foreach line [split [netlist::write $sizes boosted] \n] {
        if {[regexp "^X${instance}(_\\d+)? " $line]} {
            set words [split $line " "]
            lappend gates [lindex $words 2]
            set line [join [lreplace $words 2 2 GATE_SHIFT] " "]
        }
        if {[string match ".ends *" $line]} {
            if {![llength $gates] || [llength [lsort -unique $gates]] != 1} {
                error "side $side of $pair has gates [list $gates] in the netlist, expected one net"
            }
            lappend lines "VGATE_SHIFT GATE_SHIFT [lindex $gates 0] [format %g $shift_mv]m"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Offset over the gate shift of one side of a pair, from one run of the offset bench without mismatch
proc offset::sensitivity {sizes corner pair folder {side p} {shift ""}} {
    variable shift_mv
    if {$shift eq ""} {
        set shift $shift_mv
    }
    if {![string is double -strict $shift] || $shift == 0} {
        error "gate shift $shift mV is not a nonzero voltage"
    }
    set text [shifted $sizes $pair $side $shift]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder [dict get $sizes cell].spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set figures [bench::run [dict get $sizes kit name] $corner [file join $sizes::root benches offset.sp] [list $path] $folder]
    if {![dict exists $figures offset_mv]} {
        error "gate shift of $pair at $corner: the offset bench in $folder printed no offset_mv"
    }
    return [expr {[dict get $figures offset_mv] / $shift}]
}

# Gate-shift runs in child tclsh processes, parallel_runs at once. Jobs are {label arguments}, with the
# arguments of offset::sensitivity after its folder, which is FOLDER/label. Returns label to sensitivity and
# fails with every run that failed.
proc offset::measure {jobs folder} {
    variable parallel_runs
    variable script
    file mkdir $folder
    set scripts {}
    foreach job $jobs {
        lassign $job label arguments
        lassign $arguments sizes corner pair side shift
        if {$side eq ""} {
            set side p
        }
        set run [file join [file normalize $folder] $label]
        lappend scripts [list $label "[list source $script]\n[list offset::sensitivity $sizes $corner $pair $run $side $shift]"]
    }
    if {[catch {ngspice::parallel $scripts $parallel_runs $folder} results]} {
        error "gate-shift $results"
    }
    return $results
}

# CALIBRATION
# Points are {label sizes corner}. Every pair's P side is shifted at each point and set against the phase
# model of the schematic at VCM = VDD/2. Returns the points with their measured and model sensitivities, and
# the calibration for offset::use.
proc offset::calibrate {points folder} {
    variable pairs
    set jobs {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "calibration point [list $point] is not {label sizes corner}"
        }
        lassign $point label sizes corner
        foreach pair $pairs {
            lappend jobs [list $label.$pair [list $sizes $corner $pair p]]
        }
    }
    set runs [measure $jobs $folder]
    set table {}
    foreach point $points {
        lassign $point label sizes corner
        set vcm [expr {[nodes::vdd $sizes $corner] / 2}]
        set measured [dict create]
        foreach pair $pairs {
            dict set measured $pair [dict get $runs $label.$pair]
        }
        lappend table [dict create label $label corner $corner measured $measured model [model $sizes $corner $vcm 0]]
    }
    return [dict create points $table calibration [fit $table]]
}

# The calibration points of a kit: its committed cell at tt and at ss_cold (finding E5 of the engine review),
# and a cell between it and long, wide latches at tt
proc offset::calibration_points {kitname} {
    set committed [file join $sizes::root design $kitname strongarm_boosted.sizes.tcl]
    set middle [file join $sizes::root sizer calibration $kitname mid.sizes.tcl]
    foreach path [list $committed $middle] {
        if {![file readable $path]} {
            error "kit $kitname: no calibration sizes $path"
        }
    }
    set cell [sizes::read $committed]
    return [list [list committed_tt $cell tt] [list committed_ss_cold $cell ss_cold] \
        [list middle [sizes::read $middle] tt]]
}

# Factor of a modelled pair: the geometric mean of measured over model. Constant of the others: the rms of
# the measured values, because their sign changes from point to point and only the magnitude enters sigma.
# A list of pairs fits those alone, and the others keep the phase model.
proc offset::fit {points {fitted ""}} {
    variable modelled
    set pairs $offset::pairs
    if {$fitted ne ""} {
        foreach pair $fitted {
            if {$pair ni $pairs} {
                error "$pair is not a device pair"
            }
        }
        set pairs $fitted
    }
    if {![llength $points]} {
        error "a calibration needs at least one point"
    }
    set calibration [dict create]
    foreach pair $pairs {
        set sum 0.0
        foreach point $points {
            foreach key {measured model} {
                if {![dict exists $point $key $pair] || ![string is double -strict [dict get $point $key $pair]]} {
                    error "calibration point [dict get $point label]: no $key sensitivity of $pair"
                }
            }
            set measured [dict get $point measured $pair]
            set model [dict get $point model $pair]
            if {$pair in $modelled} {
                if {$model == 0 || $measured / $model <= 0} {
                    error "calibration point [dict get $point label]: $pair measured $measured against the model's $model, which differ in sign"
                }
                set sum [expr {$sum + log($measured / $model)}]
            } else {
                set sum [expr {$sum + $measured ** 2}]
            }
        }
        set count [llength $points]
        if {$pair in $modelled} {
            dict set calibration $pair [list factor [expr {exp($sum / $count)}]]
        } else {
            dict set calibration $pair [list constant [expr {sqrt($sum / $count)}]]
        }
    }
    return $calibration
}

# Puts a calibration in use; an empty one leaves the phase model alone
proc offset::use {calibration} {
    variable pairs
    dict for {pair entry} $calibration {
        if {$pair ni $pairs} {
            error "calibration names $pair, which is not a device pair"
        }
        if {[llength $entry] != 2 || [lindex $entry 0] ni {factor constant} || ![string is double -strict [lindex $entry 1]]} {
            error "calibration of $pair is '$entry', not {factor F} or {constant S}"
        }
    }
    set offset::calibration $calibration
}
