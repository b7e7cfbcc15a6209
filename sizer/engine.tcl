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
    # Stages in place of the kit's search grid, for the tests; empty takes the kit's
    variable stages {}
    # Key of a design that a model can't solve
    variable refused 1e9
    variable passes 2
    # ngspice over model on the schematic, row to corner to factor; empty until a check. Energy takes the
    # difference instead, because the crowbar charge that its model leaves out adds to the wiring's.
    variable corrections {}
    variable added {energy}
    # Model figures with wiring, label to row to corner
    variable raw {}
    variable parallel_runs 2
    variable seed 1221
    variable samples 40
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

# RANKING
# Shortfall of each row at its worst corner, row to {corner shortfall}; above 0 the row misses its target
proc engine::shortfalls {predicted targets} {
    set result [dict create]
    dict for {row corners} $predicted {
        if {![dict exists $targets $row]} {
            error "no target for row $row"
        }
        set worst ""
        dict for {corner value} $corners {
            if {![string is double -strict $value]} {
                error "predicted $row at $corner is '$value', not a number"
            }
            set shortfall [expr {$value / [dict get $targets $row] - 1}]
            if {$worst eq "" || $shortfall > [lindex $worst 1]} {
                set worst [list $corner $shortfall]
            }
        }
        dict set result $row $worst
    }
    return $result
}

# Key of a candidate, compared item by item:
# - the count of kept rows that miss their guarded limits;
# - the worst shortfall against its guarded limit of a kept row that misses it, 0 if none does;
# - the worst shortfall against its target of a kept row that holds, 0 once all meet their targets;
# - the worst shortfall of all rows against their targets;
# - energy at its worst corner.
# A kept row that no design holds would otherwise outweigh the margin of every other row, and the margin of
# the others would be bought with more of the row that misses.
proc engine::key {predicted limits} {
    variable kept
    variable rows
    variable corrections
    set guard [expr {[dict size $corrections] ? $engine::guard : $engine::guard_uncorrected}]
    set targets [targets $limits]
    set guarded [dict map {row limit} $limits {expr {$limit * (1 - $guard)}}]
    set against_targets [shortfalls $predicted $targets]
    set against_guarded [shortfalls $predicted $guarded]
    foreach row $rows {
        if {![dict exists $against_targets $row]} {
            error "no prediction of row $row"
        }
    }
    set missed 0
    set missed_worst 0.0
    set held_worst 0.0
    set all_worst ""
    dict for {row worst} $against_targets {
        set value [lindex $worst 1]
        set past_guard [lindex [dict get $against_guarded $row] 1]
        if {$row in $kept} {
            if {$past_guard > 0} {
                incr missed
                set missed_worst [expr {max($missed_worst, $past_guard)}]
            } else {
                set held_worst [expr {max($held_worst, $value)}]
            }
        }
        if {$all_worst eq "" || $value > $all_worst} {
            set all_worst $value
        }
    }
    set energy [tcl::mathfunc::max {*}[dict values [dict get $predicted energy]]]
    return [list $missed $missed_worst $held_worst $all_worst $energy]
}

# 1 when candidate a ranks before b. Candidates are {label key}; equal keys fall back to the label, so
# that the order never depends on the order of the list.
proc engine::before {a b} {
    foreach x [lindex $a 1] y [lindex $b 1] {
        if {$x < $y} { return 1 }
        if {$x > $y} { return 0 }
    }
    return [expr {[string compare [lindex $a 0] [lindex $b 0]] < 0}]
}

proc engine::rank {candidates} {
    return [lsort -command [list ::apply {{a b} {
        expr {[engine::before $a $b] ? -1 : ([engine::before $b $a] ? 1 : 0)}
    }}] $candidates]
}

# SEARCH
# Label of a design: its sizes, one line per device
proc engine::label {devices} {
    return [join [lmap name [lsort [dict keys $devices]] {
        set device [dict get $devices $name]
        format "%s %s %s %s %s %s" $name [dict get $device model] [dict get $device units] \
            [dict get $device fingers] [dict get $device w] [dict get $device l]
    }] \n]
}

proc engine::alter {devices alternative} {
    dict for {name settings} $alternative {
        if {![dict exists $devices $name]} {
            error "search grid names device $name, which the comparator has not"
        }
        dict for {key value} $settings {
            if {$key ni {model units fingers w l}} {
                error "search grid sets $key of $name, which is not a size"
            }
            dict set devices $name $key $value
        }
    }
    return $devices
}

# Every combination of a stage's axes on one design
proc engine::combinations {devices axes} {
    set designs [list $devices]
    foreach axis $axes {
        set next {}
        foreach design $designs {
            foreach alternative $axis {
                lappend next [alter $design $alternative]
            }
        }
        set designs $next
    }
    return $designs
}

# Sizes dict of a design, read back through the sizes reader's checks
proc engine::sizes {kit devices folder} {
    set path [file join $folder candidate.sizes.tcl]
    write_sizes $path $kit $devices "candidate of the sizing engine"
    return [sizes::read $path]
}

# Staged search on the models. Returns every design evaluated, ranked, as {label key sizes predicted}.
proc engine::search {kitname limits folder} {
    variable stages
    set kit [sizes::kit $kitname]
    foreach key {search_start search_stages} {
        if {![dict exists $kit $key]} {
            error "kit $kitname has no $key in its SEARCH GRID"
        }
    }
    set walk [expr {[llength $stages] ? $stages : [dict get $kit search_stages]}]
    variable refused
    set targets [targets $limits]
    file mkdir $folder
    # Every table is read before the search, so that a missing or garbled one fails here and is not taken
    # for a design that a model can't solve
    set models [lmap {name device} [dict get $kit search_start] {dict get $device model}]
    foreach {stage keep axes} $walk {
        foreach axis $axes {
            foreach alternative $axis {
                dict for {name settings} $alternative {
                    if {[dict exists $settings model]} {
                        lappend models [dict get $settings model]
                    }
                }
            }
        }
    }
    foreach model [lsort -unique $models] {
        if {![dict exists $kit models $model]} {
            error "search grid names $model, which is not a device of kit $kitname"
        }
        foreach corner [dict keys [bench::corners [file join $sizes::root signoff $kitname.limits.toml]]] {
            nodes::table $kitname $model $corner
        }
    }
    set evaluated [dict create]
    set best [list [dict get $kit search_start]]
    foreach {stage keep axes} $walk {
        set ranked {}
        foreach design $best {
            foreach devices [combinations $design $axes] {
                set label [label $devices]
                if {![dict exists $evaluated $label]} {
                    set sizes [sizes $kitname $devices $folder]
                    # A design that a model can't solve, such as input devices off at the low common mode,
                    # ranks after every other, with its reason in place of the figures
                    if {[catch {predict $sizes} predicted]} {
                        set key [lrepeat 5 $refused]
                        set predicted [dict create refused $predicted]
                    } else {
                        set key [key $predicted $limits]
                    }
                    dict set evaluated $label [list $label $key $sizes $predicted]
                }
                lappend ranked [lrange [dict get $evaluated $label] 0 1]
            }
        }
        set best {}
        foreach candidate [lrange [rank [lsort -unique $ranked]] 0 [expr {$keep - 1}]] {
            lappend best [dict get [lindex [dict get $evaluated [lindex $candidate 0]] 2] devices]
        }
    }
    set ranked [lmap candidate [rank [lmap item [dict values $evaluated] {lrange $item 0 1}]] {
        dict get $evaluated [lindex $candidate 0]
    }]
    if {[lindex $ranked 0 1 0] >= $refused} {
        error "a model refused every design of the search, the first with: [dict get [lindex $ranked 0 3] refused]"
    }
    return $ranked
}

# SIZES FILE
proc engine::write_sizes {path kitname devices first_line} {
    set lines [list "# $first_line" "kit $kitname" "cell strongarm_boosted"]
    foreach name $sizes::required {
        set device [dict get $devices $name]
        lappend lines [format "device %-11s %-13s units %d fingers %d w %s l %s" $name [dict get $device model] \
            [dict get $device units] [dict get $device fingers] [dict get $device w] [dict get $device l]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# CHECKS
# Schematic runs of one design: the decision bench at the slow corners (sign and time, both cycles), energy
# and leakage at ff_hot, and gate shifts at tt of the boost and latch NMOS pairs, whose sensitivities the
# calibration fits. The other pairs keep the phase model (input 1, the rest 0) to save a run each: the input
# measured 1.00 at every calibration point so far, and latch PMOS and reset pairs under 0.1, which with their
# Pelgrom sigmas is under 0.5 % of the variance.
proc engine::check_jobs {label sizes folder} {
    variable script
    set netlist [netlist_file $label $sizes $folder]
    set jobs {}
    foreach {bench corner} {decision ss_cold decision ss_hot energy ff_hot leakage ff_hot} {
        lappend jobs [bench_job $label.$bench $sizes $netlist $bench $corner $folder]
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
                set model [model $sizes $row $corner 0]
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

# The schematic netlist of a design in folder
proc engine::netlist_file {label sizes folder} {
    set netlist [file join [file normalize $folder] $label.spice]
    file mkdir $folder
    set channel [open $netlist w]
    puts $channel [netlist::write $sizes boosted]
    close $channel
    return $netlist
}

# One bench run at one corner, as a job of ngspice::parallel labelled LABEL.CORNER
proc engine::bench_job {label sizes netlist bench corner folder} {
    variable script
    set run [file join [file normalize $folder] $label.$corner]
    return [list $label.$corner [join [list [list source $script] [list bench::run [dict get $sizes kit name] \
        $corner [file join $sizes::root benches $bench.sp] [list $netlist] $run]] \n]]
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
    if {$engine::simulate} {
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

    write_sizes $output $kitname [dict get $sizes devices] \
        "Written by make size (tclsh sizer/engine.tcl size $kitname), the sizing engine's choice; edit kits/$kitname.tcl, not this file"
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

# Rows and corners that a prediction misses, as {row corner value limit}
proc engine::misses {predicted limits} {
    set misses {}
    dict for {row corners} $predicted {
        dict for {corner value} $corners {
            if {$value > [dict get $limits $row]} {
                lappend misses [list $row $corner $value [dict get $limits $row]]
            }
        }
    }
    return $misses
}

# REPORT
proc engine::number {value} {
    if {![string is double -strict $value]} {
        return "none"
    }
    return [format [expr {abs($value) >= 100 ? "%.0f" : (abs($value) >= 10 ? "%.1f" : "%.3g")}] $value]
}

proc engine::report {result} {
    variable rows
    set units {decision_time ps cm_ratio "" offset_sigma mV noise mV energy fJ leakage nA}
    set lines [list "# Sizing engine report, [dict get $result kit]" ""]
    lappend lines "Predicted extracted figures of the written design, from the models with the wiring table, scaled by ngspice over model on the schematic of the checked designs. Margin target [expr {round(100 * [dict get $result margin])}] %." ""

    # WRITTEN DESIGN
    lappend lines "## Written design" "" "| Device | Model | Units | Fingers | W (um) | L (um) |" "|---|---|---|---|---|---|"
    dict for {name device} [dict get $result sizes devices] {
        lappend lines "| $name | [dict get $device model] | [dict get $device units] | [dict get $device fingers] | [dict get $device w] | [dict get $device l] |"
    }
    lappend lines "" "| Row | Limit | Target | tt | ss_cold | ss_hot | ff_hot |" "|---|---|---|---|---|---|---|"
    foreach row $rows {
        set cells {}
        foreach corner {tt ss_cold ss_hot ff_hot} {
            lappend cells [expr {[dict exists $result predicted $row $corner] ? [number [dict get $result predicted $row $corner]] : ""}]
        }
        set unit [dict get $units $row]
        lappend lines "| $row | [number [dict get $result limits $row]] $unit | [number [dict get $result targets $row]] $unit | [join $cells { | }] |"
    }
    lappend lines ""
    if {[llength [dict get $result misses]]} {
        foreach miss [dict get $result misses] {
            lassign $miss row corner value limit
            lappend lines "- Predicted miss: $row at $corner, [number $value] against [number $limit]."
        }
    } else {
        lappend lines "- No predicted miss."
    }

    # CHECKS
    lappend lines "" "## Checked designs" "" \
        "ngspice on the schematic. A design that decided wrongly or printed no figure is not chosen." "" \
        "| Design | Pass | tdec_ps ss_cold | tdec_ps ss_hot | cm_ratio ss_cold | energy_fj ff_hot | leakage_na ff_hot | boost | latch_n | Chosen |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    dict for {label entry} [dict get $result checked] {
        set figures [dict get $entry figures]
        lappend lines "| [dict get $entry name] | [dict get $entry pass] | [number [dict get $figures decision_time ss_cold]] | [number [dict get $figures decision_time ss_hot]] | [number [dict get $figures cm_ratio ss_cold]] | [number [dict get $figures energy ff_hot]] | [number [dict get $figures leakage ff_hot]] | [number [dict get $figures sensitivities boost]] | [number [dict get $figures sensitivities latch_n]] | [expr {$label eq [dict get $result chosen] ? "yes" : ""}] |"
    }
    set montecarlo [dict get $result montecarlo]
    if {![dict size $montecarlo]} {
        lappend lines "" "No ngspice run: the design is the best of the models alone."
        return [join $lines \n]
    }
    lappend lines "" "Offset of the written design at tt on the schematic, [llength [dict get $montecarlo offsets_mv]] mismatch samples with seed $engine::seed: sigma [number [dict get $montecarlo sigma_mv]] mV, mean [number [dict get $montecarlo mean_mv]] mV."

    # FAULTS
    lappend lines "" "## Sizes-level faults" "" "ngspice on the schematic of the written design and of the faulted copy." "" \
        "| Fault | Figure | Corner | Written | Faulted | Limit |" "|---|---|---|---|---|---|"
    foreach {fault figure row} {tail_quarter tdec_ps decision_time boost_min_width cm_ratio cm_ratio} {
        foreach corner {tt ss_cold ss_hot ff_hot} {
            lassign [dict get $result faults $fault $corner] written faulted
            lappend lines "| $fault | $figure | $corner | [number $written] | [number $faulted] | [number [dict get $result limits $row]] |"
        }
    }
    lappend lines "" "## Search" "" "[dict get $result searched] designs ranked, [dict get $result refused] of them refused by a model."
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5 || [lindex $argv 0] ne "size"} {
        puts stderr "usage: engine.tcl size KIT SIZES REPORT FOLDER"
        exit 2
    }
    lassign $argv -> kitname output report folder
    if {[catch {engine::size $kitname $output $report $folder} message]} {
        puts stderr "engine.tcl: $message"
        exit 1
    }
    puts [engine::report $message]
}
