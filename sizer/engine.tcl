#!/usr/bin/env tclsh
# Sizing engine of the comparator: staged search on the models, ranked by worst shortfall, checked in ngspice

set engine_here [file dirname [file normalize [info script]]]
foreach file {regeneration.tcl energy.tcl offset.tcl noise.tcl leakage.tcl montecarlo.tcl} {
    source [file join $engine_here $file]
}

namespace eval engine {
    variable script [file normalize [info script]]
    variable rows {decision_time cm_ratio offset_sigma noise energy leakage}
    # Rows that the written design keeps first. A SAR calibrates a static offset and averages noise, but it
    # cannot win back energy or speed, so offset and noise take their best figure at these rows.
    variable kept {decision_time cm_ratio energy leakage}
    variable margin 0.25
    # A kept row holds while it lies this share under its limit, which covers the error of a prediction
    # after the ngspice correction. Until a check has corrected the models the share is doubled, because the
    # decision model alone reads 9 to 11 % short of ngspice on the first cell.
    variable guard 0.1
    variable guard_uncorrected 0.2
    # Energy is checked on the schematic with the wiring table's capacitors (wired_rows), so its guard narrows to
    # the energy model's largest total gap to ngspice in the energy split of the committed cell, 3.7 % on the
    # extracted cell, rounded up.
    variable guards {energy 0.05}
    variable wired_rows {energy}
    variable noise_target_mv 0.7
    # Corners of each row while screening: the slow corners for time, the fast one for energy and leakage,
    # and tt where the offset row samples mismatch. The checked designs are predicted at all four.
    variable screen {
        decision_time {ss_hot ss_cold}
        cm_ratio      {ss_cold}
        offset_sigma  {tt}
        noise         {tt}
        energy        {ff_hot}
        leakage       {ff_hot}
    }
    variable short_list 2
    # Pairs whose gate-shift runs calibrate the offset model
    variable shifted {boost latch_n}
    # With simulate 0 the engine writes the best design of the models alone, with no ngspice run
    variable simulate 1
    # With written_runs 0 the written design gets no Monte Carlo and no fault runs. They feed only the report, so
    # CI's rebuild of the sizes leaves them out to stay within its hour on two cores.
    variable written_runs 1
    # Stages in place of the kit's search grid, for the tests; empty takes the kit's
    variable stages {}
    # Key of a design that a model can't solve
    variable refused 1e9
    variable passes 2
    # ngspice over model on the schematic, row to corner to factor; empty until a check. Energy takes the
    # difference instead, because the check runs on the schematic, and the error that it finds there does not
    # grow with the wiring that the extracted figure adds.
    variable corrections {}
    variable added {energy}
    # Model figures with wiring, label to row to corner
    variable raw {}
    variable parallel_runs 2
    variable seed 1221
    variable samples 40
}

# PARTS
foreach file {search.tcl checks.tcl report.tcl} {
    source [file join $engine_here $file]
}

# LIMITS
# Binding rows of a locked limits file, row to max. Every row the engine ranks must be there.
proc engine::limits {path} {
    variable rows
    if {![file readable $path]} {
        error "limits file $path: not found"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set specs {}
    set current {}
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "\["} {
            if {[dict size $current]} {
                lappend specs $current
            }
            set current [expr {$line eq {[[spec]]} ? [dict create spec 1] : {}}]
            continue
        }
        if {![dict size $current]} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "limits file $path: can't read the spec line '$line'"
        }
        dict set current $key [string trim $value {"}]
    }
    set binding [dict create]
    foreach spec $specs {
        if {![dict exists $spec name] || ([dict exists $spec stretch] && [dict get $spec stretch] eq "true")} {
            continue
        }
        set name [dict get $spec name]
        if {$name in $rows} {
            if {![dict exists $spec max] || ![string is double -strict [dict get $spec max]]} {
                error "limits file $path: binding row $name has no numeric max"
            }
            dict set binding $name [dict get $spec max]
        }
    }
    foreach row $rows {
        if {![dict exists $binding $row]} {
            error "limits file $path: no binding row $row, which the engine ranks"
        }
    }
    return $binding
}

# Target of each row: its limit less the margin, and noise no higher than its own target
proc engine::targets {limits} {
    variable margin
    variable noise_target_mv
    set targets [dict map {row limit} $limits {expr {$limit * (1 - $margin)}}]
    dict set targets noise [expr {min([dict get $targets noise], $noise_target_mv)}]
    return $targets
}

# PREDICTIONS
# Model figure of a row at a corner, on the schematic (wiring 0) or with the wiring table (wiring 1)
proc engine::model {sizes row corner wiring} {
    set vdd [nodes::vdd $sizes $corner]
    switch -- $row {
        decision_time { return [expr {1e12 * [regeneration::decision_time $sizes $corner [expr {$vdd / 2}] 1e-3 $wiring]}] }
        cm_ratio      { return [regeneration::cm_ratio $sizes $corner $wiring] }
        offset_sigma  { return [dict get [offset::sigma $sizes $corner $wiring] sigma_mv] }
        noise         { return [dict get [noise::estimate $sizes $corner $wiring] noise_mv] }
        energy        { return [dict get [energy::predict $sizes $corner $wiring] energy_fj] }
        leakage       { return [dict get [leakage::predict $sizes $corner] leakage_na] }
        default       { error "no model of row $row" }
    }
}

# Correction of a row at a corner: the candidate's own check where it has one, else the mean of the checks
proc engine::correction {row corner {own {}}} {
    variable corrections
    variable added
    foreach source [list $own $corrections] {
        if {[dict exists $source $row $corner]} {
            return [dict get $source $row $corner]
        }
    }
    if {[dict exists $corrections $row mean]} {
        return [dict get $corrections $row mean]
    }
    return [expr {$row in $added ? 0.0 : 1.0}]
}

proc engine::corrected {row value correction} {
    variable added
    return [expr {$row in $added ? $value + $correction : $value * $correction}]
}

# Predicted extracted figures, row to corner to value. Corners are the screening ones, or all with "all".
# Model figures are kept for the next pass, whose corrections scale them; the offset is worked out again,
# because its calibration enters pair by pair.
proc engine::predict {sizes {corners screen} {own {}}} {
    variable screen
    variable rows
    variable raw
    set label [label [dict get $sizes devices]]
    set predicted [dict create]
    foreach row $rows {
        set list [expr {$corners eq "all" && $row ne "offset_sigma" ? {tt ss_cold ss_hot ff_hot} : [dict get $screen $row]}]
        foreach corner $list {
            if {$row eq "offset_sigma"} {
                set value [model $sizes $row $corner 1]
            } elseif {[dict exists $raw $label $row $corner]} {
                set value [dict get $raw $label $row $corner]
            } else {
                set value [model $sizes $row $corner 1]
                dict set raw $label $row $corner $value
            }
            dict set predicted $row $corner [corrected $row $value [correction $row $corner $own]]
        }
    }
    return $predicted
}

# Lines that say where a kit with no layout yet takes its wiring from
proc engine::borrowed_note {kit} {
    if {![dict exists $kit wiring_borrowed]} {
        return {}
    }
    set terms [dict get $kit wiring_borrowed]
    return [list "The layout of this kit is not drawn yet. Its wiring is kit [dict get $terms kit]'s table on\
        [dict get $terms sizes], scaled by [format %.4f [wiring::borrowed_scale $kit [sizes::kit [dict get $terms kit]]]],\
        the ratio of the kits' metal capacitance per length."]
}

# Model figures on the schematic, without wiring, at every corner (offset at tt), with the same corrections
proc engine::schematic_figures {sizes {own {}}} {
    variable rows
    set figures [dict create]
    foreach row $rows {
        foreach corner [expr {$row eq "offset_sigma" ? {tt} : {tt ss_cold ss_hot ff_hot}}] {
            dict set figures $row $corner [corrected $row [model $sizes $row $corner 0] [correction $row $corner $own]]
        }
    }
    return $figures
}

# SIZE
# Search, check the short list, refit, search again, and write the best checked design with its report
proc engine::size {kitname output report folder {limits_path ""}} {
    variable passes
    variable short_list
    variable corrections
    variable raw
    variable parallel_runs
    variable samples
    variable seed
    sizes::kit $kitname
    if {$limits_path eq ""} {
        set limits_path [file join $sizes::root signoff $kitname.limits.toml]
    }
    set limits [limits $limits_path]
    set targets [targets $limits]
    file delete -force $folder
    file mkdir $folder
    set corrections {}
    set raw {}
    offset::use {}
    set checked [dict create]
    for {set pass 1} {$pass <= ($engine::simulate ? $passes : 1)} {incr pass} {
        set ranked [search $kitname $limits [file join $folder search]]
        set wanted [expr {!$engine::simulate ? 0 : ($pass == 1 ? $short_list : 1)}]
        set jobs {}
        set labels {}
        foreach candidate $ranked {
            lassign $candidate label key sizes
            if {[llength $labels] / 3 >= $wanted || [lindex $key 0] >= $engine::refused} break
            if {[dict exists $checked $label]} {
                if {$pass > 1} break
                continue
            }
            set name design[expr {[dict size $checked] + [llength $labels] / 3 + 1}]
            lappend labels $label $name $sizes
            lappend jobs {*}[check_jobs $name $sizes [file join $folder checks]]
        }
        if {[llength $jobs]} {
            set results [ngspice::parallel $jobs $parallel_runs [file join $folder checks]]
            foreach {label name sizes} $labels {
                set figures [check_figures $name $results]
                dict set checked $label [dict create name $name pass $pass sizes $sizes figures $figures \
                    own [own_corrections $sizes $figures] decided [decided $figures]]
            }
        }
        if {[dict size $checked]} {
            set corrections [fit_corrections [lmap entry [dict values $checked] {dict get $entry own}]]
            offset::use [fit_offset [dict map {label entry} $checked {set entry}]]
        }
    }

    # CHOICE
    # Among the checked designs that decided correctly, each with its own corrections at the checked corners
    set choices {}
    dict for {label entry} $checked {
        set predicted [predict [dict get $entry sizes] all [dict get $entry own]]
        dict set checked $label predicted $predicted
        dict set checked $label key [key $predicted $limits]
        if {[dict get $entry decided]} {
            lappend choices [list $label [dict get $checked $label key]]
        }
    }
    if {[llength $choices]} {
        set chosen [lindex [rank $choices] 0 0]
    } else {
        set chosen [lindex $ranked 0 0]
    }
    if {[dict exists $checked $chosen]} {
        set sizes [dict get $checked $chosen sizes]
        set predicted [dict get $checked $chosen predicted]
    } else {
        set sizes [lindex [lsearch -inline -index 0 $ranked $chosen] 2]
        set predicted [predict $sizes all]
    }

    # WRITTEN DESIGN
    # Monte Carlo at tt, and each sizes-level fault at every corner beside the design itself at the corners
    # that its check left out
    set faults_folder [file join $folder faults]
    set montecarlo {}
    set faults {}
    if {$engine::simulate && $engine::written_runs} {
        set jobs [list [list montecarlo [join [list [list source $engine::script] [list montecarlo::offsets \
            $sizes tt $samples $seed [file join [file normalize $folder] montecarlo]]] \n]]]
        set corners [expr {[dict exists $checked $chosen] ? {tt ff_hot} : {tt ss_cold ss_hot ff_hot}}]
        foreach corner $corners {
            lappend jobs [decision_job written $sizes $corner $faults_folder]
        }
        foreach fault {tail_quarter boost_min_width} {
            foreach corner {tt ss_cold ss_hot ff_hot} {
                lappend jobs [decision_job $fault [faulted $sizes $fault] $corner $faults_folder]
            }
        }
        set results [ngspice::parallel $jobs $parallel_runs $faults_folder]
        set montecarlo [dict get $results montecarlo]
        set faults [fault_shifts $chosen $checked $results]
    }
    set result [dict create kit $kitname limits $limits targets $targets margin $engine::margin \
        sizes $sizes chosen $chosen checked $checked corrections $corrections calibration $offset::calibration \
        montecarlo $montecarlo faults $faults searched [llength $ranked] \
        refused [llength [lsearch -all -index {1 0} -real $ranked $engine::refused]] \
        front [lmap candidate $ranked {lrange $candidate 0 1}]]
    dict set result predicted $predicted
    dict set result misses [misses $predicted $limits]
    dict set result schematic [schematic_figures $sizes \
        [expr {[dict exists $checked $chosen own] ? [dict get $checked $chosen own] : {}}]]

    write_sizes $output $kitname [dict get $sizes devices] \
        "Written by make size (tclsh sizer/engine.tcl size $kitname), the sizing engine's choice; edit kits/$kitname.tcl, not this file" \
        [borrowed_note [dict get $sizes kit]]
    set channel [open [file join $folder result.tcl] w]
    puts $channel $result
    close $channel
    set channel [open $report w]
    puts $channel [report $result]
    close $channel
    return $result
}

# Shift of each fault's row at every corner, fault to corner to {written faulted}
proc engine::fault_shifts {chosen checked results} {
    set shifts [dict create]
    foreach {fault name row} {tail_quarter tdec_ps decision_time boost_min_width cm_ratio cm_ratio} {
        foreach corner {tt ss_cold ss_hot ff_hot} {
            if {[dict exists $results written.$corner]} {
                set printed [dict get $results written.$corner]
                set written [expr {[dict exists $printed $name] ? [dict get $printed $name] : ""}]
            } else {
                set written [dict get $checked $chosen figures $row $corner]
            }
            set printed [dict get $results $fault.$corner]
            set faulted [expr {[dict exists $printed $name] ? [dict get $printed $name] : ""}]
            dict set shifts $fault $corner [list $written $faulted]
        }
    }
    return $shifts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv end] eq "--no-written-runs"} {
        set engine::written_runs 0
        set argv [lrange $argv 0 end-1]
    }
    if {[llength $argv] != 5 || [lindex $argv 0] ne "size"} {
        puts stderr "usage: engine.tcl size KIT SIZES REPORT FOLDER ?--no-written-runs?"
        exit 2
    }
    lassign $argv -> kitname output report folder
    if {[catch {engine::size $kitname $output $report $folder} message]} {
        puts stderr "engine.tcl: $message"
        exit 1
    }
    puts [engine::report $message]
}
