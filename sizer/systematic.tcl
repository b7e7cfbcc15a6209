#!/usr/bin/env tclsh
# Systematic offset of a cell netlist: the offset bench without mismatch at three corners, held to 1.0 mV

source [file join [file dirname [file normalize [info script]]] .. benches run.tcl]

namespace eval systematic {
    variable script [file normalize [info script]]
    variable kit sky130
    variable corners {tt ss_cold ff_hot}
    variable deck [file join $sizes::root benches offset.sp]
    # The offset is signed, so the limit holds its magnitude (finding P3 of the design review)
    variable limit_mv 1.0
    # One ngspice run for each corner at once
    variable parallel_runs 3
    # The gate runs the bench's search on to 14 halvings, 18 uV, where the bench stops at 0.29 mV for its Monte
    # Carlo, because a resolution a third of the limit would leave figures near 1.0 mV undecided
    variable halvings 14
}

# SEARCH
# Bound and resolution in mV of the deck's search, from its bracket and its count of halvings
proc systematic::search {deck} {
    if {![file readable $deck]} {
        error "deck $deck: not found"
    }
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set number {-?[0-9]+(?:\.[0-9]*)?}
    foreach {name pattern} [list low "^set low = ($number)\$" high "^set high = ($number)\$" \
            halvings {^while step lt ([0-9]+) and \$flipped$}] {
        if {![regexp -line $pattern $text -> $name]} {
            error "deck $deck: no line that gives the search's $name"
        }
    }
    if {$high <= 0 || $low != -$high || $halvings < 1} {
        error "deck $deck: a search from $low to $high mV in $halvings halvings, expected a bracket about 0"
    }
    return [dict create bound [expr {double($high)}] resolution [expr {($high - $low) / 2.0 ** $halvings}]]
}

# Copy of the deck in a folder, its search run on to a count of halvings
proc systematic::finer_deck {deck folder halvings} {
    search $deck
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set count [regsub -line {^while step lt [0-9]+ and \$flipped$} $text "while step lt $halvings and \$flipped" text]
    if {$count != 1} {
        error "deck $deck: [expr {$count ? "$count search loops" : "no search loop"}], expected one"
    }
    set path [file join $folder [file tail $deck]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# LOG
# Offset in mV from a run's log. It needs exactly one line offset_mv = NUMBER. A value in the search's outermost
# bracket fails too, because it can't be told from a flip at the bound, where the bench prints no value.
proc systematic::read_offset {log search} {
    if {![file readable $log]} {
        error "no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line {^\s*offset_mv\M.*$} $text]
    if {![llength $lines]} {
        set reasons [regexp -all -inline -line {^offset: .*$} $text]
        if {[llength $reasons]} {
            error "$log has no offset_mv line, and the bench printed: [join $reasons {; }]"
        }
        error "$log has no offset_mv line"
    }
    if {[llength $lines] > 1} {
        error "$log has [llength $lines] offset_mv lines, expected one"
    }
    set line [string trim [lindex $lines 0]]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp "^offset_mv = ($number)\$" $line -> value]} {
        error "$log: can't read '$line', expected offset_mv = NUMBER"
    }
    set bound [dict get $search bound]
    set resolution [dict get $search resolution]
    if {abs($value) >= $bound - $resolution} {
        error "$log: offset_mv = $value lies at the search's bound of $bound mV, within its resolution of\
            [format %.3f $resolution] mV"
    }
    return [expr {double($value)}]
}

# RUNS
# One run of the offset bench without mismatch; returns the run's error, or nothing
proc systematic::bench_run {netlist corner folder deck} {
    variable kit
    if {[catch {bench::run $kit $corner $deck [list $netlist] $folder 0} message]} {
        return $message
    }
    return ""
}

# Runs of jobs {label netlist corner} at once, each in folder/label. Returns rows {label value message}, in the
# order of the jobs, with the offset in mV, or an empty value and the reason that the run gave none.
proc systematic::simulate {jobs folder} {
    variable script
    variable deck
    variable parallel_runs
    variable halvings
    # The folder is cleared first, so a netlist inside it would be deleted before its run
    foreach job $jobs {
        if {[llength $job] != 3} {
            error "job [list $job] is not {label netlist corner}"
        }
        if {[string first [file normalize $folder]/ [file normalize [lindex $job 1]]] == 0} {
            error "netlist [lindex $job 1] lies inside the run folder $folder, which is cleared before the runs"
        }
    }
    file delete -force $folder
    file mkdir $folder
    set finer [finer_deck $deck $folder $halvings]
    set search [search $finer]
    set scripts {}
    foreach job $jobs {
        lassign $job label netlist corner
        set call [list systematic::bench_run [file normalize $netlist] $corner [file join [file normalize $folder] $label] \
            [file normalize $finer]]
        lappend scripts [list $label "[list source $script]\n$call"]
    }
    set results [ngspice::parallel $scripts $parallel_runs $folder]
    set rows {}
    foreach job $jobs {
        set label [lindex $job 0]
        set failure [dict get $results $label]
        if {$failure eq "" && [catch {read_offset [file join $folder $label run.log] $search} value]} {
            set failure $value
        }
        if {$failure ne ""} {
            lappend rows [list $label "" $failure]
        } else {
            lappend rows [list $label $value ""]
        }
    }
    return $rows
}

# VERDICT
# Row of the greatest magnitude among rows {corner value message} with a value; the first of equals, or
# nothing when no row has a value
proc systematic::worst {rows} {
    set best ""
    foreach row $rows {
        set value [lindex $row 1]
        if {$value eq ""} continue
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best $row
        }
    }
    return $best
}

# A row fails where it has no value or its magnitude exceeds the limit; exactly the limit passes. A corner of
# open may exceed the limit, and fails once it meets it, until its row goes. Rows are {corner value message}.
# Returns {failing text}.
proc systematic::report {netlist rows {open {}}} {
    variable kit
    variable deck
    variable halvings
    variable limit_mv
    if {![llength $rows]} {
        error "no corner to judge"
    }
    set lines [list "netlist [file normalize $netlist]" \
        "deck [file normalize $deck] searched to $halvings halvings, mismatch off" \
        [format "%-8s %10s  %s" corner offset_mV verdict]]
    set failing 0
    foreach row $rows {
        lassign $row corner value message
        if {[llength $row] != 3 || ($value eq "") == ($message eq "")} {
            error "row [list $row] is not {corner value message} with a value or a message"
        }
        if {$value eq ""} {
            incr failing
            lappend lines [format "%-8s %10s  %s" $corner none "fails: $message"]
            continue
        }
        if {![string is double -strict $value]} {
            error "corner $corner: offset '$value' is not a number"
        }
        set listed [expr {$corner in $open}]
        set verdict ok
        if {abs($value) > $limit_mv && $listed} {
            set verdict "over $limit_mv mV in magnitude, open"
        } elseif {abs($value) > $limit_mv} {
            incr failing
            set verdict "over $limit_mv mV in magnitude"
        } elseif {$listed} {
            incr failing
            set verdict "ok, but listed open: remove the row systematic:$kit:$corner"
        }
        lappend lines [format "%-8s %+10.3f  %s" $corner $value $verdict]
    }
    set worst [worst $rows]
    set summary "$failing of [llength $rows] corners failing"
    if {$worst ne ""} {
        append summary [format ", the greatest magnitude %.3f mV at %s, against %s mV" \
            [expr {abs([lindex $worst 1])}] [lindex $worst 0] $limit_mv]
    }
    lappend lines $summary
    return [list $failing [join $lines \n]]
}

# OPEN CORNERS
# Corners still open, from rows 'systematic:KIT:CORNER reason' of a list; comments and rows of another kind or kit
# are read past, and a row that names no corner of the gate fails
proc systematic::open_list {path} {
    variable kit
    variable corners
    if {![file readable $path]} {
        error "list of open figures $path: not found"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {![string match "systematic:*" $line]} continue
        if {![regexp {^systematic:([^:\s]+):([^:\s]+)\s+\S} $line -> row_kit corner]} {
            error "list of open figures $path: '$line' is not 'systematic:KIT:CORNER reason'"
        }
        if {$row_kit ne $kit} continue
        if {$corner ni $corners} {
            error "list of open figures $path: systematic:$row_kit:$corner names no corner of the gate ([join $corners {, }])"
        }
        lappend result $corner
    }
    return $result
}

# The three corners of a netlist, each in folder/CORNER, against the open corners of a list where given; returns
# {failing text}
proc systematic::run {netlist folder {open_path ""}} {
    variable corners
    if {![file readable $netlist]} {
        error "netlist $netlist: not found"
    }
    set open [expr {$open_path eq "" ? {} : [open_list $open_path]}]
    set rows [simulate [lmap corner $corners {list $corner $netlist $corner}] $folder]
    return [report $netlist $rows $open]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set open_path ""
    if {[llength $argv] == 5 && [lindex $argv 3] eq "--open"} {
        set open_path [lindex $argv 4]
        set argv [lrange $argv 0 2]
    }
    if {[lindex $argv 0] ne "run" || [llength $argv] != 3} {
        puts stderr "usage: systematic.tcl run NETLIST FOLDER ?--open FILE?"
        exit 2
    }
    lassign $argv -> netlist folder
    if {[catch {systematic::run $netlist $folder $open_path} result]} {
        puts stderr "systematic.tcl: $result"
        exit 1
    }
    lassign $result failing text
    puts $text
    exit [expr {$failing > 0}]
}
