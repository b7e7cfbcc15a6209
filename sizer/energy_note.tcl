#!/usr/bin/env tclsh
# Writes doc/energy_split.md from the measured energy splits of several cells and the energy model's split of each

set energy_note_here [file dirname [file normalize [info script]]]
source [file join $energy_note_here energy_split.tcl]
source [file join $energy_note_here predictions.tcl]

namespace eval energy_note {}

# MODEL
# The model's split at an input in V, held to the measurement's paths and groups
proc energy_note::model {sizes corner wiring input measured} {
    if {[info commands ::energy::split] eq ""} {
        error "sizer/energy.tcl has no energy::split, so the model columns can't be written"
    }
    set source "energy::split $corner $wiring $input"
    set model [energy::split $sizes $corner $wiring $input]
    if {[catch {dict size $model}] || ![dict exists $model energy_fj] || ![dict exists $model paths]} {
        error "$source gives no dict with energy_fj and paths"
    }
    set keys [list paths paths_extracted]
    if {$wiring} {
        if {![dict exists $model groups]} {
            error "$source gives no groups"
        }
        lappend keys groups groups
    }
    foreach {key measured_key} $keys {
        same_names $source $key [dict keys [dict get $model $key]] [dict keys [dict get $measured $measured_key]]
        dict for {name value} [dict get $model $key] {
            if {![string is double -strict $value]} {
                error "$source gives '$value' for $key $name, not a number"
            }
        }
    }
    if {![string is double -strict [dict get $model energy_fj]]} {
        error "$source gives '[dict get $model energy_fj]' for energy_fj, not a number"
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

# The model's splits of a measured cell: the schematic and the extracted cell at the bench's input, and the
# extracted cell at the second input
proc energy_note::models {measured} {
    set sizes [sizes::read [dict get $measured measured_sizes]]
    set corner [dict get $measured corner]
    set input [dict get $measured input]
    return [dict create schematic [model $sizes $corner 0 $input $measured] \
        extracted [model $sizes $corner 1 $input $measured] \
        second [model $sizes $corner 1 [dict get $measured second_input] $measured]]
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

proc energy_note::millivolts {volts} {
    return "[format %g [expr {1e3 * $volts}]] mV"
}

# A group's share, with the output that its run raised where that differs from the cell as extracted
proc energy_note::share {measured group suffix} {
    set share [dict get $measured [expr {$suffix eq "" ? "groups" : "groups$suffix"}] $group]
    set decisions [dict get $measured decisions]
    foreach label [list extracted$suffix zero_$group$suffix] {
        if {![dict exists $decisions $label]} {
            error "measured split of [dict get $measured sizes]: no decision of $label"
        }
    }
    set output [dict get $decisions zero_$group$suffix]
    if {$output ne [dict get $decisions extracted$suffix]} {
        return "[fj $share] ($output)"
    }
    return [fj $share]
}

proc energy_note::paths_table {measured schematic extracted} {
    set lines {
        "| Path | Schematic (fJ) | Extracted (fJ) | Model, schematic (fJ) | Model, extracted (fJ) | Gap, schematic | Gap, extracted |"
        "|---|---|---|---|---|---|---|"
    }
    set rows {}
    foreach name [dict keys [dict get $measured paths_extracted]] {
        lappend rows $name [list [dict get $measured paths_schematic $name] [dict get $measured paths_extracted $name] \
            [dict get $schematic paths $name] [dict get $extracted paths $name]]
    }
    lappend rows "sum of paths" [lmap table [list [dict get $measured paths_schematic] [dict get $measured paths_extracted] \
        [dict get $schematic paths] [dict get $extracted paths]] {tcl::mathop::+ {*}[dict values $table]}]
    lappend rows "from VDD" [list [dict get $measured energies schematic_paths] [dict get $measured energies extracted_paths] \
        [dict get $schematic energy_fj] [dict get $extracted energy_fj]]
    foreach {name row} $rows {
        lassign $row measured_schematic measured_extracted model_schematic model_extracted
        lappend lines "| $name | [join [lmap value $row {fj $value}] { | }] | [gap $model_schematic $measured_schematic]\
            | [gap $model_extracted $measured_extracted] |"
    }
    return [join $lines \n]
}

proc energy_note::groups_table {measured extracted second} {
    set first [millivolts [dict get $measured input]]
    set other [millivolts [dict get $measured second_input]]
    set lines [list "| Group | Nets zeroed | Extracted share at $first (fJ) | Model at $first (fJ) | Gap at $first\
        | Extracted share at $other (fJ) | Model at $other (fJ) | Gap at $other |" "|---|---|---|---|---|---|---|---|"]
    foreach group [dict keys [dict get $measured groups]] {
        set nets [lassign [dict get $energy::groups $group] rule]
        set nets [expr {$rule eq "touch" ? [join $nets {, }] : "[join $nets { to }] only"}]
        set row [list $group $nets]
        foreach {suffix model} [list "" $extracted _second $second] {
            set share [dict get $measured groups$suffix $group]
            set modelled [dict get $model groups $group]
            lappend row [share $measured $group $suffix] [fj $modelled] [gap $modelled $share]
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc energy_note::totals_table {measured schematic extracted second} {
    set first [millivolts [dict get $measured input]]
    set other [millivolts [dict get $measured second_input]]
    set lines {"| Run | Input | ngspice (fJ) | Output high | Model (fJ) |" "|---|---|---|---|---|"}
    foreach {label run model} [list \
        "schematic" schematic [dict get $schematic energy_fj] \
        "schematic, with the path sources" schematic_paths "" \
        "as extracted" extracted [dict get $extracted energy_fj] \
        "as extracted, with the path sources" extracted_paths "" \
        "every wiring capacitor at zero" all_zero "" \
        "every wiring capacitor halved" halved "" \
        "as extracted" extracted_second [dict get $second energy_fj]] {
        set second_run [regexp {^(.*)_second$} $run -> name]
        set energy [expr {$second_run ? [dict get $measured energies_second $name] : [dict get $measured energies $run]}]
        set model [expr {$model eq "" ? "not modelled" : [fj $model]}]
        lappend lines "| $label | [expr {$second_run ? $other : $first}] | [fj $energy]\
            | [dict get $measured decisions $run] | $model |"
    }
    return [join $lines \n]
}

# WRITE
# Fields of a template's text filled from a dict of field to text; a field that the text lacks fails
proc energy_note::fill {text fields name} {
    dict for {key value} $fields {
        if {[string first @$key@ $text] < 0} {
            error "$name has no @$key@"
        }
    }
    return [string map [concat {*}[dict values [dict map {key value} $fields {list @$key@ $value}]]] $text]
}

# Fills the template from the measured cells and their models, {measured models} each, the committed cell first.
# The text between the lines <!-- CELL --> and <!-- END CELL --> is written once for each cell.
proc energy_note::write {cells template output commit} {
    if {![llength $cells]} {
        error "no measured cell to write"
    }
    if {![file readable $template]} {
        error "no template $template"
    }
    set text [energy_split::read_text $template]
    if {[regexp -all -line {^<!-- CELL -->$} $text] != 1 || [regexp -all -line {^<!-- END CELL -->$} $text] != 1
            || ![regexp {^(.*\n)<!-- CELL -->\n(.*\n)<!-- END CELL -->\n(.*)$} $text -> head block tail]} {
        error "template $template: not one <!-- CELL --> line and one <!-- END CELL --> line after it"
    }
    set first [lindex $cells 0 0]
    set sections {}
    set seen {}
    foreach cell $cells {
        lassign $cell measured models
        set sizes [dict get $measured sizes]
        if {$sizes in $seen} {
            error "cell $sizes is measured twice"
        }
        lappend seen $sizes
        foreach key {corner window input second_input} {
            if {[dict get $measured $key] != [dict get $first $key]} {
                error "cell $sizes is measured at $key [dict get $measured $key], the committed cell at [dict get $first $key]"
            }
        }
        dict with models {}
        set title [expr {[llength $sections] ? "Reference cell `$sizes`" : "Committed cell `$sizes`"}]
        lappend sections [fill $block [dict create CELL $title PATHS [paths_table $measured $schematic $extracted] \
            GROUPS [groups_table $measured $extracted $second] TOTALS [totals_table $measured $schematic $extracted $second]] \
            "template $template, between its CELL lines,"]
    }
    lassign [dict get $first window] from to
    set fields [dict create COMMIT $commit CORNER [dict get $first corner] WINDOW "$from to $to" \
        MIDDLE "[format %g [expr {1e9 * ([energy_split::number $from] + [energy_split::number $to]) / 2}]] ns" \
        INPUT [millivolts [dict get $first input]] SECOND_INPUT [millivolts [dict get $first second_input]] \
        CELLS [join [lmap sizes $seen {string cat ` $sizes `}] {, }]]
    energy_split::write_text $output [fill $head[join $sections \n]$tail $fields "template $template"]
}

# Models and note of the results that energy_split::measure wrote, the committed cell first
proc energy_note::run {template output measured_paths} {
    if {![llength $measured_paths]} {
        error "no measured split given"
    }
    if {[llength [lsort -unique [lmap path $measured_paths {file normalize $path}]]] != [llength $measured_paths]} {
        error "a measured split is given twice: [join $measured_paths {, }]"
    }
    set cells {}
    foreach path $measured_paths {
        set measured [energy_split::load $path]
        lappend cells [list $measured [models $measured]]
    }
    write $cells $template $output [predictions::commit]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: energy_note.tcl TEMPLATE OUTPUT MEASURED ..."
        exit 2
    }
    cd $sizes::root
    if {[catch {energy_note::run [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "energy_note.tcl: $message"
        exit 1
    }
}
