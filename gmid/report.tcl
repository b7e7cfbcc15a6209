#!/usr/bin/env tclsh
# Characteristic figures of every table device at tt, as Markdown tables

set gmid_here [file dirname [file normalize [info script]]]
source [file join $gmid_here mismatch.tcl]

namespace eval gmid {
    variable report_corner tt
    variable report_densities {1 10 100}
}

# fT = gm / (2 pi Cgg) in GHz, at a point given as in gmid::lookup
proc gmid::transit_frequency {table l vds vsb key value} {
    set gm_w [expr {[lookup $table gm_id $l $vds $vsb $key $value] * [lookup $table id_w $l $vds $vsb $key $value]}]
    set cgg_w [lookup $table cgg_w $l $vds $vsb $key $value]
    # uA/um * S/A over fF/um gives 1e9 Hz
    return [expr {$gm_w / $cgg_w / (2 * acos(-1))}]
}

# A figure, or the reason the table has none there
proc gmid::figure {format script} {
    if {[catch {uplevel 1 $script} value]} {
        if {[string match {*outside*} $value]} {
            return "beyond the table"
        }
        error $value
    }
    return [format $format $value]
}

# Rows for one device: the minimum length and 1 um, at VDS = VDD/2 and VSB = 0
proc gmid::report_rows {kitname device} {
    variable report_corner
    variable report_densities
    set table [table $kitname $device $report_corner]
    set half [expr {[dict get $table vdd] / 2}]
    set rows {}
    foreach l [list [lindex [dict get $table lengths] 0] 1.0] {
        set row [list $device $l [figure %.3f {lookup $table vt $l $half 0 vgs $half}]]
        foreach density $report_densities {
            lappend row [figure %.1f {lookup $table gm_id $l $half 0 id_w $density}]
        }
        lappend row [figure %.1f {transit_frequency $table $l $half 0 gm_id 10}]
        lappend row [figure %.1f {transit_frequency $table $l $half 0 vgs [dict get $table vdd]}]
        lappend rows $row
    }
    return $rows
}

proc gmid::report {} {
    variable report_corner
    set lines {}
    foreach kitname {sky130 sg13g2} {
        set kit [sizes::kit $kitname]
        set corner [dict get [bench::corners [file join $sizes::root signoff $kitname.limits.toml]] $report_corner]
        lappend lines "### [dict get $kit pdk], $report_corner, [dict get $corner temp] °C, VDS = VDD/2 = [expr {[dict get $corner vdd] / 2}] V, VSB = 0" ""
        lappend lines "| Device | L (µm) | VT (V) | gm/ID at 1 µA/µm (S/A) | at 10 µA/µm | at 100 µA/µm | fT at gm/ID = 10 (GHz) | fT at VGS = VDD (GHz) |"
        lappend lines "|---|---|---|---|---|---|---|---|"
        foreach device [dict keys [dict get $kit models]] {
            foreach row [report_rows $kitname $device] {
                lappend lines "| [join $row { | }] |"
            }
        }
        lappend lines "" "| Device | AVT fit (mV·µm) | Pairs | W × L (µm) | sigma (mV) | sigma × sqrt(WL) (mV·µm) |" "|---|---|---|---|---|---|"
        foreach device [dict keys [dict get $kit models]] {
            set fit [read_avt [avt_path $kitname $device]]
            set first 1
            foreach area [dict get $fit areas] {
                set head [expr {$first ? "$device | [format %.2f [dict get $fit avt_mv_um]]" : " | "}]
                lappend lines "| $head | [dict get $area pairs] | [dict get $area w] × [dict get $area l] | [format %.2f [dict get $area sigma_mv]] | [format %.2f [dict get $area avt_mv_um]] |"
                set first 0
            }
        }
        lappend lines ""
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        puts stderr "usage: report.tcl"
        exit 2
    }
    if {[catch {gmid::report} text]} {
        puts stderr "report.tcl: $text"
        exit 1
    }
    puts $text
}
