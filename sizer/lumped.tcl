#!/usr/bin/env tclsh
# Decision and energy benches on the extracted cell with each net's pieces joined, held to the specification's limits

source [file join [file dirname [file normalize [info script]]] .. benches run.tcl]

namespace eval lumped {
    variable script [file normalize [info script]]
    variable kit sky130
    # Rows of the specification that this check holds, each with its bench and figure
    variable rows {
        decision_time {bench decision figure tdec_ps}
        cm_ratio {bench decision figure cm_ratio}
        energy {bench energy figure energy_fj}
    }
    # One ngspice run for each bench and corner, two at once
    variable parallel_runs 2
}

# ------------------------------------------------------------------------------------------------ NETLIST

# Net of a node: signoff's rc extraction names each piece of a net NET__PIECE, and a net's own node bears its name
proc lumped::net_of {node where} {
    set at [string first __ $node]
    if {$at < 0} {
        return $node
    }
    if {$at == 0} {
        error "$where: node '$node' names no net before its '__'"
    }
    return [string range $node 0 [expr {$at - 1}]]
}

# The extracted netlist's text with the pieces of each net joined: nodes renamed to their nets, the resistors
# within a net dropped and capacitors within a net dropped, since they then hold no charge
proc lumped::join_pieces {text name} {
    set lines {}
    set number 0
    set devices 0
    foreach line [split $text \n] {
        incr number
        set where "netlist $name line $number"
        set fields [regexp -all -inline {\S+} $line]
        set first [string index [lindex $fields 0] 0]
        if {![llength $fields] || $first eq "*"} {
            lappend lines $line
            continue
        }
        switch -- [string toupper $first] {
            . {
                if {![regexp -nocase {^\.(subckt|ends)$} [lindex $fields 0]]} {
                    error "$where: '$line' is no .subckt or .ends"
                }
                lappend lines $line
            }
            R - C {
                if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
                    error "$where: '$line' is not NAME NODE NODE VALUE"
                }
                lassign $fields element a b value
                set a [net_of $a $where]
                set b [net_of $b $where]
                if {$a ne $b} {
                    lappend lines "$element $a $b $value"
                }
            }
            X {
                # Nodes run up to the model, the last field before the first parameter
                set model [lsearch -glob $fields *=*]
                if {$model < 3} {
                    error "$where: '$line' is not NAME NODE ... MODEL PARAMETER=VALUE ..."
                }
                set nodes [lmap node [lrange $fields 1 [expr {$model - 2}]] {net_of $node $where}]
                lappend lines [join [concat [lindex $fields 0] $nodes [lrange $fields [expr {$model - 1}] end]] " "]
                incr devices
            }
            default {
                error "$where: '$line' is no element that signoff's extraction writes"
            }
        }
    }
    if {!$devices} {
        error "netlist $name holds no device"
    }
    return [join $lines \n]
}

# A lumped copy of an extracted netlist
proc lumped::write {extracted path} {
    if {![file readable $extracted]} {
        error "netlist $extracted: not found"
    }
    set channel [open $extracted]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel "* Written by sizer/lumped.tcl from $extracted, each net's pieces joined\n[join_pieces $text $extracted]"
    close $channel
}

# ------------------------------------------------------------------------------------------------ LIMITS

# The max of each held row from the specification's file, as {row {bench figure max}}
proc lumped::limits {path} {
    variable rows
    if {![file readable $path]} {
        error "specification $path: not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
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

# ------------------------------------------------------------------------------------------------ RUNS

# One bench run; returns its figures, with the deck's own lines about a missing decision under the key said
proc lumped::bench_run {netlist corner deck folder} {
    variable kit
    set figures [bench::run $kit $corner $deck [list $netlist] $folder]
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    dict set figures said [regexp -all -inline -line {^decision: .*$} $log]
    return $figures
}

# Runs of each bench at each corner on a netlist, each in folder/BENCH_CORNER; returns {bench corner figures}
proc lumped::simulate {netlist corners benches folder} {
    variable script
    variable parallel_runs
    file mkdir $folder
    set jobs {}
    foreach bench $benches {
        foreach corner $corners {
            set deck [file join $sizes::root benches $bench.sp]
            set call [list lumped::bench_run [file normalize $netlist] $corner $deck [file join [file normalize $folder] ${bench}_$corner]]
            lappend jobs [list ${bench}_$corner "[list source $script]\n$call"]
        }
    }
    set results [ngspice::parallel $jobs $parallel_runs $folder]
    set runs {}
    foreach bench $benches {
        foreach corner $corners {
            lappend runs [list $bench $corner [dict get $results ${bench}_$corner]]
        }
    }
    return $runs
}

# ------------------------------------------------------------------------------------------------ VERDICT

# Row of the greatest value among rows {corner value} with a value; the first of equals, or nothing
proc lumped::worst {rows} {
    set best ""
    foreach row $rows {
        if {[lindex $row 1] eq ""} continue
        if {$best eq "" || [lindex $row 1] > [lindex $best 1]} {
            set best $row
        }
    }
    return $best
}

# Each held row at each corner from the runs {bench corner figures}: a missing figure or one over the row's max
# fails, and exactly the max passes. Returns {failing text}.
proc lumped::report {netlist limits runs} {
    set lines [list "netlist [file normalize $netlist], each net's pieces joined" \
        [format "%-14s %-8s %10s %8s  %s" row corner figure max verdict]]
    set failing 0
    set checked 0
    dict for {row limit} $limits {
        lassign $limit bench figure max
        set values {}
        foreach run $runs {
            lassign $run run_bench corner figures
            if {$run_bench ne $bench} continue
            incr checked
            if {![dict exists $figures $figure]} {
                incr failing
                set said [expr {[dict exists $figures said] ? [dict get $figures said] : {}}]
                set reason [expr {[llength $said] ? [join $said {; }] : "the bench printed no $figure"}]
                lappend lines [format "%-14s %-8s %10s %8g  %s" $row $corner none $max "fails: $reason"]
                lappend values [list $corner ""]
                continue
            }
            set value [dict get $figures $figure]
            if {![string is double -strict $value]} {
                error "$bench at $corner: $figure '$value' is not a number"
            }
            set verdict ok
            if {$value > $max} {
                incr failing
                set verdict "over $max"
            }
            lappend lines [format "%-14s %-8s %10.4g %8g  %s" $row $corner $value $max $verdict]
            lappend values [list $corner $value]
        }
        set greatest [worst $values]
        if {$greatest ne ""} {
            lappend lines [format "%-14s the greatest %.4g at %s" $row [lindex $greatest 1] [lindex $greatest 0]]
        }
    }
    if {!$checked} {
        error "no run of a held row's bench to judge"
    }
    lappend lines "$failing of $checked figures failing"
    return [list $failing [join $lines \n]]
}

# The lumped copy of an extracted netlist in folder, run at every corner of the specification and judged
proc lumped::run {extracted folder} {
    variable kit
    set specification [file join $sizes::root signoff $kit.limits.toml]
    set limits [limits $specification]
    set corners [dict keys [bench::corners $specification]]
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder lumped.spice]
    write $extracted $netlist
    set benches [lsort -unique [lmap {row limit} $limits {lindex $limit 0}]]
    return [report $netlist $limits [simulate $netlist $corners $benches [file join $folder runs]]]
}

# ------------------------------------------------------------------------------------------------ MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || [lindex $argv 0] ne "run"} {
        puts stderr "usage: lumped.tcl run EXTRACTED FOLDER"
        exit 2
    }
    lassign $argv -> extracted folder
    if {[catch {lumped::run $extracted $folder} result]} {
        puts stderr "lumped.tcl: $result"
        exit 1
    }
    lassign $result failing text
    puts $text
    exit [expr {$failing > 0}]
}
