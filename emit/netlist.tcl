#!/usr/bin/env tclsh
# Writes the schematic netlist of the comparator from a sizes file

source [file join [file dirname [file normalize [info script]]] .. sizer sizes.tcl]

namespace eval netlist {}

# One kit device, with the junction areas of a drawn device whose drains sit between fingers.
# A kit with no diffusion length leaves the junctions to its model.
proc netlist::device {kit name model nets w l fingers} {
    set spice [dict get [dict get $kit models] $model spice]
    set diffusion [dict get $kit diffusion_um]
    set width [expr {$w * $fingers}]
    set unit [dict get $kit length_unit]
    set area_unit [dict get $kit area_unit]
    set line "X$name $nets $spice w=[format %.6g $width]$unit l=$l$unit [dict get $kit finger_key]=$fingers"
    if {$diffusion eq ""} {
        return $line
    }
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {$fingers / 2 + 1}]
    set area_d [format %.6g [expr {$drains * $w * $diffusion}]]
    set area_s [format %.6g [expr {$sources * $w * $diffusion}]]
    set perimeter_d [format %.6g [expr {2 * $drains * ($w + $diffusion)}]]
    set perimeter_s [format %.6g [expr {2 * $sources * ($w + $diffusion)}]]
    append line " ad=$area_d$area_unit as=$area_s$area_unit pd=$perimeter_d$unit ps=$perimeter_s$unit"
    return $line
}

# Rows of {instance device nets}; a unit count repeats the instance
proc netlist::instances {variant} {
    set boost_gates [expr {$variant eq "standard" ? {INP INN} : {CLK CLK}}]
    return [list \
        TAIL     tail        {TAIL CLK VSS VSS} \
        INP      input       {DP INP TAIL VSS} \
        INN      input       {DN INN TAIL VSS} \
        BOOSTP   boost       [list DP [lindex $boost_gates 0] TAIL VSS] \
        BOOSTN   boost       [list DN [lindex $boost_gates 1] TAIL VSS] \
        LATCHNP  latch_n     {LP LN DP VSS} \
        LATCHNN  latch_n     {LN LP DN VSS} \
        LATCHPP  latch_p     {LP LN VDD VDD} \
        LATCHPN  latch_p     {LN LP VDD VDD} \
        RESETLP  reset_latch {LP CLK VDD VDD} \
        RESETLN  reset_latch {LN CLK VDD VDD} \
        RESETDP  reset_drain {DP CLK VDD VDD} \
        RESETDN  reset_drain {DN CLK VDD VDD} \
        INVNP    inverter_n  {OUTP LP VSS VSS} \
        INVNN    inverter_n  {OUTN LN VSS VSS} \
        INVPP    inverter_p  {OUTP LP VDD VDD} \
        INVPN    inverter_p  {OUTN LN VDD VDD}]
}

proc netlist::write {sizes variant} {
    set kit [dict get $sizes kit]
    set cell [dict get $sizes cell]
    if {$variant eq "standard"} {
        set cell [string map {boosted standard} $cell]
    }
    set lines [list "* strongarm $variant, written by emit/netlist.tcl from the sizes file" \
        ".subckt $cell CLK INP INN OUTP OUTN VDD VSS"]
    foreach {instance name nets} [instances $variant] {
        set device [dict get $sizes devices $name]
        set units [dict get $device units]
        for {set unit 1} {$unit <= $units} {incr unit} {
            set label [expr {$units > 1 ? "${instance}_$unit" : $instance}]
            lappend lines [device $kit $label [dict get $device model] $nets \
                [dict get $device w] [dict get $device l] [dict get $device fingers]]
        }
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || [lindex $argv 1] ni {boosted standard}} {
        puts stderr "usage: netlist.tcl SIZES boosted|standard OUTPUT"
        exit 2
    }
    lassign $argv path variant output
    if {[catch {netlist::write [sizes::read $path] $variant} text]} {
        puts stderr "netlist.tcl: $text"
        exit 1
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}
