#!/usr/bin/env tclsh
# gm/ID sweep of one device at one corner of the locked limits, written as a table under build/gmid

set gmid_here [file dirname [file normalize [info script]]]
source [file join $gmid_here .. sizer ngspice.tcl]
source [file join $gmid_here .. benches run.tcl]
source [file join $gmid_here .. emit netlist.tcl]
source [file join $gmid_here table.tcl]

namespace eval gmid {
    variable columns {l vds vsb vgs id_w gm_id gds_id vt cgg_w cgd_w cdd_w}
    # The AC run that finds the overlap sits at VGS = VDS = VDD/2, VSB = 0, at this frequency in Hz
    variable ac_frequency 1e6
}

# Table file of a device at a corner
proc gmid::path {kitname device corner} {
    return [file join $sizes::root build gmid $kitname $device.$corner.tsv]
}

# Axes of the sweep: lengths from the kit, supply and temperature from the corner of the locked limits
proc gmid::grid {kit device corner} {
    set model [dict get [kit [dict get $kit name] $device] models $device]
    set limits [file join $sizes::root signoff [dict get $kit name].limits.toml]
    set corners [bench::corners $limits]
    if {![dict exists $corners $corner]} {
        error "corner $corner is not in $limits"
    }
    set point [dict get $corners $corner]
    set vdd [dict get $point vdd]
    set lengths [lmap l [dict get $kit table_lengths] {
        expr {$l >= [dict get $model min_l] - 1e-9 ? $l : [continue]}
    }]
    if {[llength $lengths] < 8 || [lindex $lengths end] != 2.0} {
        error "kit [dict get $kit name]: $device has [llength $lengths] table lengths up to [lindex $lengths end] um, needs 8 up to 2 um"
    }
    set step 0.01
    set points [expr {int(round($vdd / $step)) + 1}]
    if {abs(($points - 1) * $step - $vdd) > 1e-9} {
        error "corner $corner: VDD $vdd is not a whole number of $step V steps"
    }
    set vds [lmap share {0 0.25 0.5 0.75 1} {format %.6g [expr {$share ? $share * $vdd : 0.05}]}]
    set vsb [lmap share {0 0.25 0.5 0.75 1} {format %.6g [expr {$share * $vdd}]}]
    return [dict create kit [dict get $kit name] device $device corner $corner \
        process [dict get $point process] vdd $vdd temp [dict get $point temp] \
        type [dict get $model type] spice [dict get $model spice] \
        width [expr {[dict get $kit table_finger_width] * [dict get $kit table_fingers]}] \
        finger_width [dict get $kit table_finger_width] fingers [dict get $kit table_fingers] \
        lengths $lengths vds $vds vsb $vsb vgs_step $step points $points reference [expr {$vdd / 2}]]
}

# Operating-point vector of one value of an instance
proc gmid::vector {kit grid instance value} {
    set letter [dict get $kit device_letter]
    return "@$letter.[string tolower $instance].$letter[dict get $grid spice]\[$value\]"
}

# DECK
# Sweep devices XS share gate, drain and bulk sources. AC devices XG (gate driven) and XD (drain driven) sit at
# the reference point with sources of their own. A PMOS has every source negated, with its bulk above its source.
proc gmid::deck {kit grid} {
    variable ac_frequency
    set sign [expr {[dict get $grid type] eq "p" ? -1 : 1}]
    set vdd [dict get $grid vdd]
    set reference [format %.6g [expr {$sign * [dict get $grid reference]}]]
    set lines [list "gm/ID sweep of [dict get $grid device] at [dict get $grid corner]" \
        [ngspice::library $kit [dict get $grid process]] ".temp [dict get $grid temp]"]
    set model_name [dict get $grid device]
    set finger_width [dict get $grid finger_width]
    set fingers [dict get $grid fingers]
    set index 0
    foreach l [dict get $grid lengths] {
        incr index
        lappend lines [netlist::device $kit S$index $model_name "d g 0 b" $finger_width $l $fingers]
        lappend lines [netlist::device $kit G$index $model_name "dg$index gg$index 0 0" $finger_width $l $fingers]
        lappend lines [netlist::device $kit D$index $model_name "dd$index gd$index 0 0" $finger_width $l $fingers]
        lappend lines "VDG$index dg$index 0 $reference" "VGG$index gg$index 0 dc $reference ac 1"
        lappend lines "VDD$index dd$index 0 dc $reference ac 1" "VGD$index gd$index 0 $reference"
    }
    lappend lines "VD d 0 0" "VG g 0 0" "VB b 0 0"

    # CONTROL
    set lengths [llength [dict get $grid lengths]]
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    set saved {}
    for {set index 1} {$index <= $lengths} {incr index} {
        foreach value [dict get $kit operating_point] {
            lappend saved [vector $kit $grid XS$index $value]
        }
    }
    foreach vector $saved {
        lappend lines "save $vector"
    }
    lappend lines "save all" "ac lin 1 $ac_frequency $ac_frequency" "let omega = 2 * pi * $ac_frequency"
    set names {}
    for {set index 1} {$index <= $lengths} {incr index} {
        lappend lines "let cgg_$index = -imag(i(vgg$index)) / omega" \
            "let cgd_$index = imag(i(vgd$index)) / omega" \
            "let cdd_$index = -imag(i(vdd$index)) / omega"
        lappend names cgg_$index cgd_$index cdd_$index
    }
    lappend lines "wrdata ac.txt $names" "destroy all"
    set stop [format %.6g [expr {$sign * $vdd}]]
    set step [format %.6g [expr {$sign * [dict get $grid vgs_step]}]]
    set bias 0
    foreach vds [dict get $grid vds] {
        foreach vsb [dict get $grid vsb] {
            incr bias
            lappend lines "alter vd dc = [format %.6g [expr {$sign * $vds}]]" \
                "alter vb dc = [format %.6g [expr {-$sign * $vsb}]]" "dc vg 0 $stop $step"
            for {set index 1} {$index <= $lengths} {incr index} {
                set values [lmap value [dict get $kit operating_point] {vector $kit $grid XS$index $value}]
                lappend lines "wrdata sweep_${bias}_$index.txt $values"
            }
            lappend lines "destroy all"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Numbers of a wrdata file with names in its first line: one list for each row after the scale
proc gmid::wrdata {path count rows} {
    if {![file readable $path]} {
        error "ngspice wrote no $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != $rows + 1} {
        error "$path has [expr {[llength $lines] - 1}] rows, expected $rows"
    }
    set result {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count + 1} {
            error "$path: a row has [llength $values] values, expected [expr {$count + 1}]"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
        }
        lappend result [lrange $values 1 end]
    }
    return $result
}

# Table columns of one operating point, by the kit's terms, in SI units
proc gmid::terms {kit values} {
    set terms [dict get $kit table_terms]
    set result [dict create]
    foreach name [dict get $kit operating_point] value $values {
        set $name $value
    }
    foreach column {id gm gds vt cgg cgd cdd} {
        dict set result $column [expr [dict get $terms $column]]
    }
    return $result
}

# RUN
# Runs the sweep in folder; returns the table rows in the order of gmid::columns
proc gmid::sweep {kitname device corner folder} {
    set kit [kit $kitname $device]
    set grid [grid $kit $device $corner]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder sweep.sp] w]
    puts -nonewline $channel [deck $kit $grid]
    close $channel
    ngspice::run $kit $folder sweep.sp

    set lengths [dict get $grid lengths]
    set count [llength [dict get $kit operating_point]]
    set points [dict get $grid points]
    set width [dict get $grid width]
    set step [dict get $grid vgs_step]
    set ac [lindex [wrdata [file join $folder ac.txt] [expr {3 * [llength $lengths]}] 1] 0]

    # Overlap: what the AC run finds at the reference point beyond the model's own terms
    set reference_vds [lsearch -exact [lmap v [dict get $grid vds] {expr {abs($v - [dict get $grid reference]) < 1e-9}}] 1]
    set reference_vgs [expr {int(round([dict get $grid reference] / $step))}]
    if {$reference_vds < 0} {
        error "the reference point VDS = [dict get $grid reference] V is not on the grid"
    }
    set reference_bias [expr {$reference_vds * [llength [dict get $grid vsb]] + 1}]
    set overlap [dict create]
    set index 0
    foreach l $lengths {
        incr index
        set rows [wrdata [file join $folder sweep_${reference_bias}_$index.txt] $count $points]
        set terms [terms $kit [lindex $rows $reference_vgs]]
        foreach column {cgg cgd cdd} measured [lrange $ac [expr {3 * ($index - 1)}] [expr {3 * $index - 1}]] {
            set extra [expr {$measured - [dict get $terms $column]}]
            # Overlap is never negative, so a term of the wrong sign shows here
            if {$extra < -0.05 * abs($measured)} {
                error "$device at l $l: the model's $column [dict get $terms $column] F exceeds the AC run's $measured F"
            }
            dict set overlap $index $column $extra
        }
    }

    # Rows: L, then VDS, then VSB, then VGS
    set table {}
    set index 0
    foreach l $lengths {
        incr index
        set bias 0
        foreach vds [dict get $grid vds] {
            foreach vsb [dict get $grid vsb] {
                incr bias
                set rows [wrdata [file join $folder sweep_${bias}_$index.txt] $count $points]
                set point 0
                foreach values $rows {
                    set terms [terms $kit $values]
                    set id [dict get $terms id]
                    if {$id <= 0} {
                        error "$device at l $l, vds $vds, vsb $vsb: no drain current at point $point"
                    }
                    set row [list $l $vds $vsb [format %.6g [expr {$point * $step}]] \
                        [expr {1e6 * $id / $width}] [expr {[dict get $terms gm] / $id}] \
                        [expr {[dict get $terms gds] / $id}] [dict get $terms vt]]
                    foreach column {cgg cgd cdd} {
                        lappend row [expr {1e15 * ([dict get $terms $column] + [dict get $overlap $index $column]) / $width}]
                    }
                    lappend table [lmap value $row {format %.6g $value}]
                    incr point
                }
            }
        }
    }
    return [list $grid $table]
}

# Header lines, rows and an end line that counts them, so that a cut file shows
proc gmid::write {path grid rows} {
    variable columns
    set lines [list "# gm/ID table written by gmid/sweep.tcl; built, never committed"]
    foreach key {kit device corner process vdd temp width fingers lengths vds vsb vgs_step points} {
        lappend lines "# $key [dict get $grid $key]"
    }
    lappend lines "# units: um, V, uA/um, S/A, 1/V, V, fF/um" "# columns $columns"
    foreach row $rows {
        lappend lines [join $row \t]
    }
    lappend lines "# end [llength $rows] rows"
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
}

# Every table that make builds: each device of each kit with table lengths, at each corner of its limits
proc gmid::targets {} {
    set paths {}
    foreach kit [table_kits] {
        set corners [bench::corners [file join $sizes::root signoff [dict get $kit name].limits.toml]]
        foreach device [dict keys [dict get $kit models]] {
            foreach corner [dict keys $corners] {
                lappend paths [path [dict get $kit name] $device $corner]
            }
        }
    }
    return $paths
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: sweep.tcl targets | sweep.tcl table build/gmid/KIT/DEVICE.CORNER.tsv"
    set command [lindex $argv 0]
    if {$command eq "targets" && [llength $argv] == 1} {
        if {[catch {gmid::targets} paths]} {
            puts stderr "sweep.tcl: $paths"
            exit 1
        }
        puts [join [lmap path $paths {string range $path [string length $sizes::root/] end}] \n]
        exit 0
    }
    if {$command ne "table" || [llength $argv] != 2
        || ![regexp {(?:^|/)build/gmid/([a-z0-9_]+)/([A-Za-z0-9_]+)\.([a-z_]+)\.tsv$} [lindex $argv 1] -> kitname device corner]} {
        puts stderr $usage
        exit 2
    }
    set output [file normalize [lindex $argv 1]]
    set folder [file join $sizes::root build gmid runs $kitname.$device.$corner]
    if {[catch {gmid::sweep $kitname $device $corner $folder} result]} {
        puts stderr "sweep.tcl: $result"
        exit 1
    }
    gmid::write $output {*}$result
    # The run's files take some 6 MB a table; a failed run keeps them
    file delete -force $folder
}
