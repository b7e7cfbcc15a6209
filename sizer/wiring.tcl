#!/usr/bin/env tclsh
# Wiring model: the capacitance that the drawn cell adds between each node and each partner net

set wiring_here [file dirname [file normalize [info script]]]
source [file join $wiring_here .. emit netlist.tcl]

namespace eval wiring {
    variable folder [file join $sizes::root sizer wiring]
    variable nodes {DP DN LP LN TAIL OUTP OUTN CLK INP INN}
    # Nets at the other end of a node's wiring, in the column order of a measured nodes file
    variable partners {VSS VDD TAIL DP DN LP LN OUTP OUTN CLK INP INN}
    variable supplies {VSS VDD}
    variable features {strips stubs length}
    variable units {strips um stubs {} length um}
    # Right-half nodes and the left-half nodes whose drawing they mirror
    variable mirror {DN DP LN LP OUTN OUTP INN INP}
    # Pairs under this many fF in every variant are left out of the table
    variable negligible 0.02
    # A feature this far outside its fitted range (um, or stubs) still reads; the table rounds ranges to
    # 0.0001, and a real change of size moves a feature by at least a grid step of 0.005 um
    variable tolerance 0.001
    variable tables [dict create]
}

foreach wiring_part {wiring_features.tcl wiring_extraction.tcl wiring_fit.tcl wiring_table.tcl wiring_borrowed.tcl} {
    source [file join $wiring_here $wiring_part]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {$command eq "measure" && [llength $argv] == 3} {
        set failed [catch {wiring::measure [lindex $argv 1] [lindex $argv 2]} message]
    } elseif {$command eq "fit" && [llength $argv] >= 4} {
        set failed [catch {wiring::fit [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]
    } elseif {$command eq "grid" && [llength $argv] == 2} {
        set failed [catch {wiring::grid_report [lindex $argv 1]} message]
    } else {
        puts stderr "usage: wiring.tcl measure SIZES FOLDER | fit KIT RUN_FOLDER SIZES ... | grid KIT"
        exit 2
    }
    if {$failed} {
        puts stderr "wiring.tcl: $message"
        exit 1
    }
    puts $message
}
