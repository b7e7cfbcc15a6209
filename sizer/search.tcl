# Staged search of the sizing engine on the models, ranked by worst shortfall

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

# Guard of a row: its own where it has one, the corrected guard once a check has run, doubled before
proc engine::guard_of {row} {
    variable corrections
    variable guards
    if {![dict size $corrections]} {
        return $engine::guard_uncorrected
    }
    return [expr {[dict exists $guards $row] ? [dict get $guards $row] : $engine::guard}]
}

# Key of a candidate, compared item by item:
# - the count of kept rows that miss their guarded limits;
# - the worst shortfall against its guarded limit of a kept row that misses it, 0 if none does;
# - the worst shortfall of all rows against their targets, which the offset sets while the kept rows hold;
# - the worst shortfall against its target of a kept row that holds, 0 once all meet their targets;
# - energy at its worst corner.
# A kept row that no design holds would otherwise outweigh the margin of every other row, and the margin of
# the others would be bought with more of the row that misses. Once the kept rows hold their guarded limits,
# what is left goes to offset rather than to more margin on them.
proc engine::key {predicted limits} {
    variable kept
    variable rows
    set guarded [dict map {row limit} $limits {expr {$limit * (1 - [guard_of $row])}}]
    set targets [targets $limits]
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
    return [list $missed $missed_worst $all_worst $held_worst $energy]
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
proc engine::write_sizes {path kitname devices first_line {notes {}}} {
    set lines [list "# $first_line" {*}[lmap note $notes {string cat "# " $note}] "kit $kitname" "cell strongarm_boosted"]
    foreach name $sizes::required {
        set device [dict get $devices $name]
        lappend lines [format "device %-11s %-13s units %d fingers %d w %s l %s" $name [dict get $device model] \
            [dict get $device units] [dict get $device fingers] [dict get $device w] [dict get $device l]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
