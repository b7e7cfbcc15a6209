#!/usr/bin/env tclsh
# Decision and energy benches on two copies of signoff's rc netlist, each with the capacitance of twin nets on
# mirrored nodes, held to the specification's limits

set twins_here [file dirname [file normalize [info script]]]
source [file join $twins_here .. benches run.tcl]
source [file join $twins_here twins_netlist.tcl]

namespace eval twins {
    variable script [file normalize [info script]]
    variable kit sky130
    # Rows of the specification that this check holds, each with its bench and figure
    variable rows {
        decision_time {bench decision figure tdec_ps}
        cm_ratio {bench decision figure cm_ratio}
        energy {bench energy figure energy_fj}
    }
    variable copies {leading following}
    # One ngspice run for each bench, corner and copy, two at once
    variable parallel_runs 2
}

# Text of a file that must exist, named by what it is in the error
proc twins::read_text {path what} {
    if {![file readable $path]} {
        error "$what $path: not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Both copies of an extracted netlist in folder as leading.spice and following.spice; returns the notes on the pairs
proc twins::write {extracted folder} {
    variable copies
    set text [read_text $extracted netlist]
    set written [copies $text $extracted]
    foreach copy $copies text [lrange $written 0 1] {
        set channel [open [file join $folder $copy.spice] w]
        puts -nonewline $channel "* Written by sizer/twins.tcl from $extracted, the $copy copy\n$text"
        close $channel
    }
    return [lindex $written 2]
}

# ------------------------------------------------------------------------------------------------ LIMITS

# The max of each held row from the specification's file, as {row {bench figure max}}
proc twins::limits {path} {
    variable rows
    set text [read_text $path specification]
    # Tables of the file, each from its header line to the next
    set tables [lrange [split [regsub -all -line {^\[} $text \x01\[] \x01] 1 end]
    set result [dict create]
    dict for {row wanted} $rows {
        set found {}
        foreach table $tables {
            if {[regexp {^\[\[spec\]\]} $table] && [regexp -line "^name = \"$row\"\\s*\$" $table]} {
                lappend found $table
            }
        }
        if {[llength $found] != 1} {
            error "specification $path: [llength $found] rows named $row, expected one"
        }
        set table [lindex $found 0]
        set figure [dict get $wanted bench].[dict get $wanted figure]
        if {![regexp -line "^figure = \"[string map {. \\.} $figure]\"\\s*\$" $table]} {
            error "specification $path: row $row does not take the figure $figure"
        }
        if {![regexp -line {^max = (\S+)\s*$} $table -> max] || ![string is double -strict $max]} {
            error "specification $path: row $row has no number as its max"
        }
        dict set result $row [list [dict get $wanted bench] [dict get $wanted figure] [expr {double($max)}]]
    }
    return $result
}

# ------------------------------------------------------------------------------------------------ OPEN ROWS

# Rows of the specification that the pending list holds for the kit, each with its reason
proc twins::open_rows {path} {
    variable kit
    set text [read_text $path "pending list"]
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "pending list $path line $number: '$line' is not KEY REASON"
        }
        if {[regexp "^$kit:spec:(\\S+)\$" $key -> row]} {
            dict set result $row $reason
        }
    }
    return $result
}

# ------------------------------------------------------------------------------------------------ RUNS

# One bench run; returns its figures, with the deck's own lines about a missing decision under the key said
proc twins::bench_run {netlist corner deck folder} {
    variable kit
    set figures [bench::run $kit $corner $deck [list $netlist] $folder]
    set log [read_text [file join $folder run.log] "run log"]
    dict set figures said [regexp -all -inline -line {^decision: .*$} $log]
    return $figures
}

# Runs of each bench at each corner on each copy's netlist, each in folder/BENCH_CORNER_COPY; returns
# {bench corner copy figures}
proc twins::simulate {netlists corners benches folder} {
    variable script
    variable parallel_runs
    file mkdir $folder
    set jobs {}
    set labels {}
    foreach bench $benches {
        foreach corner $corners {
            dict for {copy netlist} $netlists {
                set deck [file join $sizes::root benches $bench.sp]
                set label ${bench}_${corner}_$copy
                set call [list twins::bench_run [file normalize $netlist] $corner $deck [file join [file normalize $folder] $label]]
                lappend jobs [list $label "[list source $script]\n$call"]
                lappend labels [list $bench $corner $copy $label]
            }
        }
    }
    set results [ngspice::parallel $jobs $parallel_runs $folder]
    return [lmap item $labels {
        lassign $item bench corner copy label
        list $bench $corner $copy [dict get $results $label]
    }]
}

# ------------------------------------------------------------------------------------------------ VERDICT

# Row of the greatest value among rows {corner value} with a value; the first of equals, or nothing
proc twins::worst {rows} {
    set best ""
    foreach row $rows {
        if {[lindex $row 1] eq ""} continue
        if {$best eq "" || [lindex $row 1] > [lindex $best 1]} {
            set best $row
        }
    }
    return $best
}

# Each held row at each corner from the runs {bench corner copy figures}, taking the worse copy: a figure that
# either copy misses, or one over the row's max, fails, and exactly the max passes. A failing row that the pending
# list holds open is counted apart. Returns {failing open text}.
proc twins::report {limits runs open_rows notes} {
    variable copies
    set lines [list {*}$notes [format "%-14s %-8s %10s %10s %10s %8s  %s" row corner leading following worse max verdict]]
    set failing 0
    set open 0
    set checked 0
    dict for {row limit} $limits {
        lassign $limit bench figure max
        set by_corner [dict create]
        foreach run $runs {
            lassign $run run_bench corner copy figures
            if {$run_bench ne $bench} continue
            if {$copy ni $copies} {
                error "run of $bench at $corner is of no copy: '$copy'"
            }
            dict set by_corner $corner $copy $figures
        }
        set values {}
        dict for {corner by_copy} $by_corner {
            incr checked
            set shown {}
            set reasons {}
            set worse ""
            set missing 0
            foreach copy $copies {
                if {![dict exists $by_copy $copy]} {
                    error "$bench at $corner: no run of the $copy copy"
                }
                set figures [dict get $by_copy $copy]
                if {![dict exists $figures $figure]} {
                    set missing 1
                    lappend shown none
                    set said [expr {[dict exists $figures said] ? [dict get $figures said] : {}}]
                    lappend reasons "$copy: [expr {[llength $said] ? [join $said {; }] : "the bench printed no $figure"}]"
                    continue
                }
                set value [dict get $figures $figure]
                if {![string is double -strict $value]} {
                    error "$bench at $corner on the $copy copy: $figure '$value' is not a number"
                }
                lappend shown [format %.6g $value]
                if {$worse eq "" || $value > $worse} {
                    set worse $value
                }
            }
            set verdict ok
            if {$missing} {
                set verdict "fails: [join $reasons {; }]"
                set worse ""
            } elseif {$worse > $max} {
                set verdict "over [format %g $max]"
            }
            if {$verdict ne "ok"} {
                if {[dict exists $open_rows $row]} {
                    incr open
                    set verdict "open in signoff/pending, $verdict"
                } else {
                    incr failing
                }
            }
            lappend lines [format "%-14s %-8s %10s %10s %10s %8g  %s" $row $corner {*}$shown \
                [expr {$worse eq "" ? "none" : [format %.6g $worse]}] $max $verdict]
            lappend values [list $corner $worse]
        }
        set greatest [worst $values]
        if {$greatest ne ""} {
            lappend lines [format "%-14s the greatest %.4g at %s" $row [lindex $greatest 1] [lindex $greatest 0]]
        }
    }
    if {!$checked} {
        error "no run of a held row's bench to judge"
    }
    lappend lines "$failing of $checked figures failing, $open more open in signoff/pending"
    return [list $failing $open [join $lines \n]]
}

# Both copies of an extracted netlist in folder, run at every corner of the specification and judged
proc twins::run {extracted folder pending} {
    variable kit
    set specification [file join $sizes::root signoff $kit.limits.toml]
    set limits [limits $specification]
    set open_rows [open_rows $pending]
    set corners [dict keys [bench::corners $specification]]
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set notes [write $extracted $folder]
    set netlists [dict create]
    foreach copy $twins::copies {
        dict set netlists $copy [file join $folder $copy.spice]
    }
    set benches [lsort -unique [lmap {row limit} $limits {lindex $limit 0}]]
    return [report $limits [simulate $netlists $corners $benches [file join $folder runs]] $open_rows $notes]
}

# ------------------------------------------------------------------------------------------------ MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5 || [lindex $argv 0] ne "run" || [lindex $argv 3] ne "--open"} {
        puts stderr "usage: twins.tcl run EXTRACTED FOLDER --open PENDING"
        exit 2
    }
    lassign $argv -> extracted folder -> pending
    if {[catch {twins::run $extracted $folder $pending} result]} {
        puts stderr "twins.tcl: $result"
        exit 1
    }
    lassign $result failing open text
    puts $text
    exit [expr {$failing > 0}]
}
