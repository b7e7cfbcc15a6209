#!/usr/bin/env tclsh
# Predicted figures of the committed cells beside ngspice on their schematics and extracted netlists

set predictions_here [file dirname [file normalize [info script]]]
foreach file {regeneration.tcl energy.tcl offset.tcl noise.tcl wiring.tcl} {
    source [file join $predictions_here $file]
}
source [file join $predictions_here .. benches run.tcl]

namespace eval predictions {
    variable samples 40
    variable seed 1221
    # Rows of the table: figure, corner, signoff row that holds the figure
    variable rows {
        tdec_ps     tt      decision_time
        tdec_ps     ss_cold decision_time
        cm_ratio    tt      cm_ratio
        cm_ratio    ss_cold cm_ratio
        offset_mv   tt      offset_sigma
        offset_mv   ss_cold offset_sigma
        energy_fj   ff_hot  energy
        noise_mv    tt      noise
    }
    variable nodes {DP LP TAIL OUTP CLK INP}
    # Bench of each figure that ngspice measures
    variable benches {tdec_ps decision cm_ratio decision offset_mv offset energy_fj energy}
    # ngspice runs at once, in each signoff sim and in the gate-shift runs; empty keeps signoff's and the offset
    # model's own counts
    variable jobs ""
}

# MODELS
# Model figure of a row, on the schematic (wiring 0) or with the wiring table (wiring 1)
proc predictions::model {sizes figure corner wiring} {
    set vdd [nodes::vdd $sizes $corner]
    switch -- $figure {
        tdec_ps {
            return [expr {1e12 * [regeneration::decision_time $sizes $corner [expr {$vdd / 2}] 1e-3 $wiring]}]
        }
        cm_ratio {
            return [regeneration::cm_ratio $sizes $corner $wiring]
        }
        offset_mv {
            return [dict get [offset::sigma $sizes $corner $wiring] sigma_mv]
        }
        energy_fj {
            return [dict get [energy::predict $sizes $corner $wiring] energy_fj]
        }
        noise_mv {
            return [dict get [noise::estimate $sizes $corner $wiring] noise_mv]
        }
        default {
            error "no model of $figure"
        }
    }
}

# NGSPICE
# Figures of signoff's values.csv as a dict of "row where" to value
proc predictions::values {path} {
    if {![file readable $path]} {
        error "no values file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unknown header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]*),([^,]*),(\w+)$} $line -> row where value unit netlist]} {
            error "$path: can't read the line '$line'"
        }
        set where [lindex [split [string trim $where \"] ,] 0]
        if {![string is double -strict $value]} {
            error "$path: row $row at $where has no value"
        }
        dict set values "$row $where" $value
    }
    return $values
}

# Command of one signoff sim of a configuration into its own folder
proc predictions::command {config bench corner schematic folder} {
    variable samples
    variable seed
    variable jobs
    set command [list signoff sim $config $bench --corner $corner --out $folder]
    if {$schematic} {
        lappend command --schematic
    }
    if {$bench eq "offset"} {
        lappend command --samples $samples --seed $seed
    }
    if {$jobs ne ""} {
        lappend command -j $jobs
    }
    return $command
}

# One signoff sim; returns its values
proc predictions::simulate {config bench corner schematic folder} {
    # signoff sim exits 1 when a row is missed, which is a figure here; a missing figure fails below
    catch {exec {*}[command $config $bench $corner $schematic $folder] > $folder.log 2>@1}
    return [values [file join $folder spec values.csv]]
}

# Figure of a row from the values of its bench and corner
proc predictions::pick {values row corner} {
    if {![dict exists $values "$row $corner"]} {
        error "no figure of row $row at $corner in [dict keys $values]"
    }
    return [dict get $values "$row $corner"]
}

# TABLE
proc predictions::format_value {value} {
    if {$value eq ""} {
        return "none yet"
    }
    return [format %.3g $value]
}

proc predictions::gap {model measured} {
    if {$model eq "" || $measured eq ""} {
        return ""
    }
    return [format %+.0f%% [expr {100.0 * ($model - $measured) / $measured}]]
}

# Model and ngspice figures of every row. Views lists the netlists that ngspice runs, 1 the schematic and 0 the
# extracted cell; a view left out has no figure.
proc predictions::figures {sizes views folder} {
    variable rows
    variable benches
    set config signoff/[dict get $sizes kit name].toml

    # SIMULATIONS
    set runs [dict create]
    foreach {figure corner row} $rows {
        if {![dict exists $benches $figure]} continue
        set bench [dict get $benches $figure]
        foreach schematic $views {
            set key "$bench $corner $schematic"
            if {![dict exists $runs $key]} {
                dict set runs $key [simulate $config $bench $corner $schematic \
                    $folder/[join [list $bench $corner [expr {$schematic ? "schematic" : "extracted"}]] _]]
            }
        }
    }

    # FIGURES
    set table {}
    foreach {figure corner row} $rows {
        set entry [dict create figure $figure corner $corner]
        foreach wiring {0 1} {
            dict set entry model_$wiring [model $sizes $figure $corner $wiring]
        }
        foreach schematic {1 0} {
            set measured ""
            if {$schematic in $views && [dict exists $benches $figure]} {
                set measured [pick [dict get $runs "[dict get $benches $figure] $corner $schematic"] $row $corner]
            }
            dict set entry measured_$schematic $measured
        }
        lappend table $entry
    }
    return $table
}

# The calibration of the offset model at points, put in use
proc predictions::calibrate {points folder} {
    variable jobs
    if {$jobs ne ""} {
        set offset::parallel_runs $jobs
    }
    set calibration [offset::calibrate $points $folder/calibration]
    offset::use [dict get $calibration calibration]
    return $calibration
}

# A cell with its layout: the schematic and the extracted cell, and the wiring of each node
proc predictions::run {sizes_path folder} {
    variable nodes
    set sizes [sizes::read $sizes_path]
    file delete -force $folder
    file mkdir $folder
    set calibration [calibrate [offset::calibration_points [dict get $sizes kit name]] $folder]
    set table [figures $sizes {1 0} $folder]

    # NODES
    # The committed layout is extracted again, and each node's wiring set against the table's
    file copy -force [file join $sizes::root build sky130 [dict get $sizes cell].gds] $folder/[dict get $sizes cell].gds
    wiring::measure $sizes_path $folder
    set measured [wiring::measured $folder/nodes.tsv]
    set node_table {}
    foreach node $nodes {
        lappend node_table [list $node [expr {1e15 * [wiring::capacitance [dict get $sizes kit name] $sizes $node]}] \
            [lindex [dict get $measured $node] 0]]
    }
    return [dict create figures $table nodes $node_table calibration $calibration]
}

# A cell with no layout yet: the schematic alone. The offset model is calibrated on the cell itself at tt and
# ss_cold, because sizer/calibration holds no cell of the kit.
proc predictions::run_schematic {sizes_path folder} {
    set sizes [sizes::read $sizes_path]
    file delete -force $folder
    file mkdir $folder
    set calibration [calibrate [list [list committed_tt $sizes tt] [list committed_ss_cold $sizes ss_cold]] $folder]
    return [dict create figures [figures $sizes {1} $folder] calibration $calibration]
}

# Markdown tables of a run
proc predictions::tables {result} {
    set lines {
        "| Figure | Corner | Model, schematic | ngspice, schematic | Gap | Model with wiring | ngspice, extracted | Gap |"
        "|---|---|---|---|---|---|---|---|"
    }
    foreach entry [dict get $result figures] {
        dict with entry {
            lappend lines "| $figure | $corner | [format_value $model_0] | [format_value $measured_1] | [gap $model_0 $measured_1]\
                | [format_value $model_1] | [format_value $measured_0] | [gap $model_1 $measured_0] |"
        }
    }
    set figures [join $lines \n]
    set lines {"| Node | Wiring table (fF) | Extracted (fF) | Gap |" "|---|---|---|---|"}
    foreach row [dict get $result nodes] {
        lassign $row node table extracted
        lappend lines "| $node | [format %.2f $table] | [format %.2f $extracted] | [gap $table $extracted] |"
    }
    set node_lines [join $lines \n]
    return [dict create figures $figures nodes $node_lines calibration [calibration_table $result]]
}

# Figures of a run on the schematic alone, whose wiring is borrowed
proc predictions::schematic_table {result} {
    set lines {
        "| Figure | Corner | Model, schematic | ngspice, schematic | Gap | Model with borrowed wiring | ngspice, extracted |"
        "|---|---|---|---|---|---|---|"
    }
    foreach entry [dict get $result figures] {
        dict with entry {
            if {$measured_0 ne ""} {
                error "$figure at $corner has an extracted figure, but the cell has no layout"
            }
            lappend lines "| $figure | $corner | [format_value $model_0] | [format_value $measured_1] | [gap $model_0 $measured_1]\
                | [format_value $model_1] | layout not drawn yet |"
        }
    }
    return [join $lines \n]
}

proc predictions::calibration_table {result} {
    set lines {"| Point | Pair | Measured | Model |" "|---|---|---|---|"}
    foreach point [dict get $result calibration points] {
        dict for {pair measured} [dict get $point measured] {
            lappend lines "| [dict get $point label] | $pair | [format %.3f $measured] | [format %.3f [dict get $point model $pair]] |"
        }
    }
    return [join $lines \n]
}

# Fills the template's @FIGURES@, @NODES@, @CALIBRATION@, @SG13G2_FIGURES@, @SG13G2_CALIBRATION@ and @COMMIT@
proc predictions::write {template output result sg13g2 commit} {
    set tables [tables $result]
    fill $template $output [dict create FIGURES [dict get $tables figures] NODES [dict get $tables nodes] \
        CALIBRATION [dict get $tables calibration] SG13G2_FIGURES [schematic_table $sg13g2] \
        SG13G2_CALIBRATION [calibration_table $sg13g2] COMMIT $commit]
}

# Writes a template with each @KEY@ of fields replaced; every key must stand in the template
proc predictions::fill {template output fields} {
    if {![file readable $template]} {
        error "no template $template"
    }
    set channel [open $template]
    set text [read $channel]
    close $channel
    dict for {key value} $fields {
        if {[string first @$key@ $text] < 0} {
            error "template $template has no @$key@"
        }
    }
    set text [string map [concat {*}[dict values [dict map {key value} $fields {list @$key@ $value}]]] $text]
    if {[regexp {@[A-Z][A-Z0-9_]*@} $text key]} {
        error "template $template holds $key, which nothing fills"
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

# The commit of the tree, and whether tracked files differ from it
proc predictions::commit {} {
    set commit [exec git -C $sizes::root rev-parse --short HEAD]
    if {[exec git -C $sizes::root status --porcelain --untracked-files=no] ne ""} {
        append commit ", with changes not yet committed"
    }
    return $commit
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-j"} {
        set predictions::jobs [lindex $argv 1]
        set argv [lrange $argv 2 end]
        if {![string is integer -strict $predictions::jobs] || $predictions::jobs < 1} {
            puts stderr "predictions.tcl: -j $predictions::jobs is not a positive whole number"
            exit 2
        }
    }
    if {[llength $argv] != 4} {
        puts stderr "usage: predictions.tcl ?-j JOBS? SKY130_SIZES SG13G2_SIZES TEMPLATE OUTPUT"
        exit 2
    }
    lassign $argv sizes_path sg13g2_path template output
    cd $sizes::root
    if {[catch {
        set result [predictions::run $sizes_path build/predictions]
        set sg13g2 [predictions::run_schematic $sg13g2_path build/predictions_sg13g2]
        predictions::write $template $output $result $sg13g2 [predictions::commit]
    } message]} {
        puts stderr "predictions.tcl: $message"
        exit 1
    }
}
