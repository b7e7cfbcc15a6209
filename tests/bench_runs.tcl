# Parallel bench runs for the test files; each sets group before it sources this

# RUNS
# Every ngspice run starts at once in a child tclsh with its own folder under build/tests, so that the runs
# overlap; a case then waits for its run. The child prints only the outcome of its script as {code result}.
set prelude {
    source benches/run.tcl
    source emit/netlist.tcl
    proc read_file {path} { set channel [open $path]; set text [read $channel]; close $channel; return $text }
    proc write_file {path text} { set channel [open $path w]; puts -nonewline $channel $text; close $channel }
    # The real cell of a sizes file under the name strongarm_boosted_real, for a wrapper in tests/cases
    proc write_real_cell {sizes_path path} {
        set text [netlist::write [sizes::read $sizes_path] boosted]
        set renamed [regsub -all -line {^(\.subckt|\.ends) strongarm_boosted\M} $text {\1 strongarm_boosted_real}]
        if {[regexp -all -line {^\.(subckt|ends) strongarm_boosted_real\M} $renamed] != 2} {
            error "the real cell was not renamed"
        }
        write_file $path $renamed
    }
}

proc start {name script} {
    global prelude runs group
    set folder build/tests/${group}_$name
    file delete -force $folder
    file mkdir $folder
    set body "$prelude\n[list set folder $folder]\nputs \[list \[catch [list $script] result\] \$result\]"
    set runs($name) [list [open |[list tclsh << $body 2> $folder/child.log]] $folder]
}

# Figures of a run; an error of the run is raised here
proc finish {name} {
    global runs outcomes
    if {![info exists outcomes($name)]} {
        lassign $runs($name) channel folder
        set output [read $channel]
        if {[catch {close $channel} message]} {
            set outcomes($name) [list 1 "child of run $name stopped: $message"]
        } elseif {[catch {llength $output} length] || $length != 2} {
            set outcomes($name) [list 1 "child of run $name printed '[string trim $output]'"]
        } else {
            set outcomes($name) $output
        }
    }
    lassign $outcomes($name) code result
    if {$code} {
        error $result
    }
    return $result
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name in [list $figures]"
    }
    return [dict get $figures $name]
}

proc run_log {name} {
    global group
    return [read_file build/tests/${group}_$name/run.log]
}

# Within 1 % of the hand value
proc within_one_percent {figures name expected} {
    set value [figure $figures $name]
    if {abs($value - $expected) > 0.01 * abs($expected)} {
        error "$name = $value, expected $expected within 1 %"
    }
}

# A run of the deck on one cell file at tt, at the corner's supply or at another
proc start_cell {name cell {vdd ""}} {
    global deck cases
    start $name [string map [list DECK $deck CELL $cases/$cell VDD [list $vdd]] {
        bench::run sky130 tt DECK [list CELL] $folder 0 1 VDD
    }]
}

# A run of the offset bench that prints no offset, with the deck's line for the bound of -150 mV
proc expect_no_offset {name} {
    set figures [finish $name]
    if {[dict exists $figures offset_mv]} {
        error "offset_mv is printed: $figures"
    }
    if {![regexp -line {^offset: the cell gives the wrong decision at -150 mV} [run_log $name]]} {
        error "no line for the bound"
    }
}

# Runs missing_dut and garbled_deck must fail
proc broken_run_cases {} {
    global group
    test $group.missing_dut_fails {
        expect_error {ngspice*} {finish missing_dut}
    }
    test $group.garbled_deck_fails {
        expect_error {ngspice*} {finish garbled_deck}
    }
}
