#!/usr/bin/env tclsh
# Writes doc/energy_split.md from a measured energy split and the energy model's split of the same cell

set energy_note_here [file dirname [file normalize [info script]]]
source [file join $energy_note_here energy_split.tcl]
source [file join $energy_note_here predictions.tcl]

namespace eval energy_note {}

# MODEL
# The model's split, held to the measurement's paths and groups
proc energy_note::model {sizes corner wiring measured} {
    if {[info commands ::energy::split] eq ""} {
        error "sizer/energy.tcl has no energy::split, so the model columns can't be written"
    }
    set model [energy::split $sizes $corner $wiring]
    if {[catch {dict size $model}] || ![dict exists $model energy_fj] || ![dict exists $model paths]} {
        error "energy::split $corner $wiring gives no dict with energy_fj and paths"
    }
    set keys [list paths paths_extracted]
    if {$wiring} {
        if {![dict exists $model groups]} {
            error "energy::split $corner 1 gives no groups"
        }
        lappend keys groups groups
    }
    foreach {key measured_key} $keys {
        same_names "energy::split $corner $wiring" $key [dict keys [dict get $model $key]] \
            [dict keys [dict get $measured $measured_key]]
        dict for {name value} [dict get $model $key] {
            if {![string is double -strict $value]} {
                error "energy::split $corner $wiring gives '$value' for $key $name, not a number"
            }
        }
    }
    if {![string is double -strict [dict get $model energy_fj]]} {
        error "energy::split $corner $wiring gives '[dict get $model energy_fj]' for energy_fj, not a number"
    }
    return $model
}

proc energy_note::same_names {source kind model measured} {
    set extra [lmap name $model {expr {$name in $measured ? [continue] : $name}}]
    set missing [lmap name $measured {expr {$name in $model ? [continue] : $name}}]
    if {[llength $extra]} {
        error "$source gives $kind [join $extra {, }] that the measurement lacks"
    }
    if {[llength $missing]} {
        error "$source lacks $kind [join $missing {, }] that the measurement has"
    }
}

# TABLES
# Model less measured, in fJ and, where the measured figure is 1 fJ or more in size, in percent of it
proc energy_note::gap {model measured} {
    set text "[unsigned_zero [format %+.1f [expr {$model - $measured}]]] fJ"
    if {abs($measured) >= 1} {
        append text " ([unsigned_zero [format %+.0f [expr {100.0 * ($model - $measured) / abs($measured)}]]] %)"
    }
    return $text
}

proc energy_note::fj {value} {
    return [unsigned_zero [format %.1f $value]]
}

# A figure that rounds to zero is printed without a sign
proc energy_note::unsigned_zero {text} {
    if {[regexp {^[-+]?0(\.0+)?$} $text]} {
        return [string trimleft $text -+]
    }
    return $text
}

proc energy_note::tables {measured schematic extracted} {
    set energies [dict get $measured energies]
    set lines {
        "| Path | Schematic (fJ) | Extracted (fJ) | Model, schematic (fJ) | Model, extracted (fJ) | Gap |"
        "|---|---|---|---|---|---|"
    }
    foreach name [dict keys [dict get $measured paths_extracted]] {
        set row [list [dict get $measured paths_schematic $name] [dict get $measured paths_extracted $name] \
            [dict get $schematic paths $name] [dict get $extracted paths $name]]
        lappend lines "| $name | [join [lmap value $row {fj $value}] { | }] | [gap [lindex $row 3] [lindex $row 1]] |"
    }
    set sums [lmap table [list [dict get $measured paths_schematic] [dict get $measured paths_extracted] \
        [dict get $schematic paths] [dict get $extracted paths]] {tcl::mathop::+ {*}[dict values $table]}]
    lappend lines "| sum of paths | [join [lmap value $sums {fj $value}] { | }] | [gap [lindex $sums 3] [lindex $sums 1]] |"
    set totals [list [dict get $energies schematic_paths] [dict get $energies extracted_paths] \
        [dict get $schematic energy_fj] [dict get $extracted energy_fj]]
    lappend lines "| from VDD | [join [lmap value $totals {fj $value}] { | }] | [gap [lindex $totals 3] [lindex $totals 1]] |"
    set paths [join $lines \n]

    set lines {"| Group | Nets zeroed | Extracted share (fJ) | Model share (fJ) | Gap |" "|---|---|---|---|---|"}
    dict for {group share} [dict get $measured groups] {
        set nets [lassign [dict get $energy_split::groups $group] rule]
        set nets [expr {$rule eq "touch" ? [join $nets {, }] : "[join $nets { to }] only"}]
        set model [dict get $extracted groups $group]
        lappend lines "| $group | $nets | [fj $share] | [fj $model] | [gap $model $share] |"
    }
    set groups [join $lines \n]

    set lines {"| Run | ngspice (fJ) | Model (fJ) |" "|---|---|---|"}
    foreach {label run model} [list \
        "schematic" schematic [fj [dict get $schematic energy_fj]] \
        "schematic, with the path sources" schematic_paths "" \
        "as extracted" extracted [fj [dict get $extracted energy_fj]] \
        "as extracted, with the path sources" extracted_paths "" \
        "every wiring capacitor at zero" all_zero "" \
        "every wiring capacitor halved" halved ""] {
        lappend lines "| $label | [fj [dict get $energies $run]] | [expr {$model eq "" ? "not modelled" : $model}] |"
    }
    return [dict create PATHS $paths GROUPS $groups TOTALS [join $lines \n]]
}

# WRITE
# Fills the template from a measured split and the model's splits without and with wiring
proc energy_note::write {measured schematic extracted template output commit} {
    set fields [tables $measured $schematic $extracted]
    dict set fields COMMIT $commit
    dict set fields SIZES [dict get $measured sizes]
    dict set fields CORNER [dict get $measured corner]
    lassign [dict get $measured window] from to
    dict set fields WINDOW "$from to $to"
    predictions::fill $template $output $fields
}

# Model and note of a result that energy_split::measure wrote
proc energy_note::run {measured_path template output} {
    set measured [energy_split::load $measured_path]
    set sizes [sizes::read [dict get $measured measured_sizes]]
    set corner [dict get $measured corner]
    set schematic [model $sizes $corner 0 $measured]
    set extracted [model $sizes $corner 1 $measured]
    write $measured $schematic $extracted $template $output [predictions::commit]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: energy_note.tcl MEASURED TEMPLATE OUTPUT"
        exit 2
    }
    cd $sizes::root
    if {[catch {energy_note::run {*}$argv} message]} {
        puts stderr "energy_note.tcl: $message"
        exit 1
    }
}
