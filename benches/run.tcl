#!/usr/bin/env tclsh
# Plain ngspice path: runs a bench deck on a cell netlist at one corner of the locked limits

source [file join [file dirname [file normalize [info script]]] .. sizer ngspice.tcl]

namespace eval bench {}

# Corners of a limits file, as a dict of name to {process vdd temp}
proc bench::corners {path} {
    if {![file readable $path]} {
        error "limits file $path: not found"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set corners [dict create]
    set current ""
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "\["} {
            set current [dict create]
            set section [expr {$line eq {[[corner]]}}]
            unset -nocomplain named
            continue
        }
        if {![info exists section] || !$section} continue
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]+)"|([^"\s]+))$} $line -> key quoted bare]} {
            error "limits file $path: can't read the corner line '$line'"
        }
        if {[dict exists $current $key]} {
            error "limits file $path: $key given twice in one corner"
        }
        dict set current $key "$quoted$bare"
        if {$key eq "name"} {
            if {[dict exists $corners $quoted$bare]} {
                error "limits file $path: corner $quoted$bare is named twice"
            }
            dict set corners $quoted$bare {}
            set named $quoted$bare
        }
        if {[info exists named]} {
            dict set corners $named $current
        }
    }
    if {![dict size $corners]} {
        error "limits file $path: no corners"
    }
    dict for {name corner} $corners {
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits file $path: corner $name has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "limits file $path: corner $name: $key [dict get $corner $key] is not a number"
            }
        }
    }
    return $corners
}

# Writes deck and runs ngspice in folder; returns the figures printed as name = number
proc bench::run {kitname corner deck cells folder {mismatch 0} {seed 1} {vdd ""}} {
    set kit [sizes::kit $kitname]
    set limits [file join $sizes::root signoff $kitname.limits.toml]
    set corners [corners $limits]
    if {![dict exists $corners $corner]} {
        error "corner $corner is not in $limits"
    }
    set point [dict get $corners $corner]
    if {$vdd ne ""} {
        if {![string is double -strict $vdd] || $vdd <= 0} {
            error "supply $vdd is not a voltage"
        }
        dict set point vdd $vdd
    }
    if {![file readable $deck]} {
        error "deck $deck: not found"
    }
    set channel [open $deck]
    set body [split [read $channel] \n]
    close $channel
    set title [lindex $body 0]
    set body [lrange $body 1 end]
    set lines [list $title [ngspice::library $kit [dict get $point process] $mismatch] \
        ".option seed=$seed" ".temp [dict get $point temp]"]
    foreach path $cells {
        if {![file readable $path]} {
            error "cell netlist $path: not found"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        ngspice::check_units $kit $text $path
        lappend lines ".include [file normalize $path]"
    }
    # The deck's own vdd comes first and the corner's later one wins
    set body [lmap line $body {expr {[string match -nocase ".end" [string trim $line]] ? "" : $line}}]
    lappend lines {*}$body ".param vdd=[dict get $point vdd]" ".end"
    file mkdir $folder
    set channel [open [file join $folder bench.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set log [ngspice::run $kit $folder bench.sp]
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: run.tcl KIT CORNER DECK FOLDER CELL_NETLIST ..."
        exit 2
    }
    lassign $argv kitname corner deck folder
    if {[catch {bench::run $kitname $corner $deck [lrange $argv 4 end] $folder} figures]} {
        puts stderr "run.tcl: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
