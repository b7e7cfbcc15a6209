#!/usr/bin/env tclsh
# Pelgrom coefficient of a device from DC mismatch runs of device pairs at two gate areas

set gmid_here [file dirname [file normalize [info script]]]
source [file join $gmid_here .. sizer ngspice.tcl]
source [file join $gmid_here .. benches run.tcl]
source [file join $gmid_here .. emit netlist.tcl]
source [file join $gmid_here table.tcl]

namespace eval gmid {
    # Gate areas of the fit as {width length} in um: a narrow pair at the device's minimum length and a wide
    # long pair, one finger each. Length min stands for the device's minimum.
    variable fit_areas {{1.0 min} {4.0 1.0}}
    variable fit_pairs 100
    variable fit_seeds {101 202}
    # Each pair is diode connected and fed the same current for each square of gate, in moderate inversion
    variable square_current {n 0.5e-6 p 0.2e-6}
    variable mismatch_corner tt
}

# AVT file of a device
proc gmid::avt_path {kitname device} {
    return [file join $sizes::root build gmid $kitname $device.avt]
}

# Offset of pairs of one gate area: a dict of the sigma and mean of VGS(A) - VGS(B) in mV, and the count
proc gmid::pairs {kitname device width length pairs seed folder} {
    variable square_current
    variable mismatch_corner
    set kit [kit $kitname $device]
    set model [dict get $kit models $device]
    foreach value [list $width $length] least [list [dict get $model min_w] [dict get $model min_l]] {
        if {![string is double -strict $value] || $value < $least - 1e-9} {
            error "$device: size $value um is below the kit's $least um"
        }
    }
    if {![string is integer -strict $pairs] || $pairs < 2} {
        error "$pairs pairs are too few for a sigma"
    }
    set limits [file join $sizes::root signoff $kitname.limits.toml]
    set corners [bench::corners $limits]
    if {![dict exists $corners $mismatch_corner]} {
        error "corner $mismatch_corner is not in $limits"
    }
    set point [dict get $corners $mismatch_corner]
    set current [format %.6g [expr {[dict get $square_current [dict get $model type]] * $width / $length}]]
    set lines [list "Mismatch pairs of $device, $width by $length um" \
        [ngspice::library $kit [dict get $point process] 1] ".option seed=$seed" ".temp [dict get $point temp]"]
    # A PMOS has its source on ground and its diode node driven below it
    set feed [expr {[dict get $model type] eq "p" ? "%s 0" : "0 %s"}]
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        foreach side {a b} {
            lappend lines [netlist::device $kit ${side}_$pair $device "${side}$pair ${side}$pair 0 0" $width $length 1]
            lappend lines "I${side}_$pair [format $feed ${side}$pair] $current"
        }
    }
    lappend lines .control "set filetype=ascii" op "write pairs.raw" .endc .end
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder pairs.sp] w]
    puts $channel [join $lines \n]
    close $channel
    ngspice::run $kit $folder pairs.sp
    set voltages [raw_op [file join $folder pairs.raw]]

    set offsets {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        foreach side {a b} {
            if {![dict exists $voltages v(${side}$pair)]} {
                error "$folder/pairs.raw has no v(${side}$pair)"
            }
        }
        lappend offsets [expr {1e3 * abs([dict get $voltages v(a$pair)]) - 1e3 * abs([dict get $voltages v(b$pair)])}]
    }
    return [statistics $offsets]
}

# Node voltages of an ASCII raw file of one operating point
proc gmid::raw_op {path} {
    if {![file readable $path]} {
        error "ngspice wrote no $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    set values {}
    set part ""
    foreach line $lines {
        if {[regexp {^(Variables|Values):} $line -> part]} continue
        if {$part eq "Variables" && [regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} {
            lappend names $name
        } elseif {$part eq "Values" && [regexp {^\s*(?:\d+\s+)?(\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
            lappend values $value
        }
    }
    if {![llength $names] || [llength $names] != [llength $values]} {
        error "$path: [llength $names] variables and [llength $values] values"
    }
    set result [dict create]
    foreach name $names value $values {
        dict set result $name $value
    }
    return $result
}

# Sample sigma and mean of a list
proc gmid::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count values are too few for a sigma"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create sigma_mv [expr {sqrt($squares / ($count - 1))}] mean_mv $mean count $count]
}

# FIT
# AVT is defined on the pair: sigma(VGS(A) - VGS(B)) = AVT / sqrt(W L), in mV um. Each area gives
# sigma sqrt(W L), and the fit is their geometric mean, which weighs both areas alike.
proc gmid::fit {areas} {
    if {[llength $areas] < 2} {
        error "a fit needs two gate areas, got [llength $areas]"
    }
    set logs 0.0
    foreach area $areas {
        foreach key {w l sigma_mv} {
            if {![dict exists $area $key] || ![string is double -strict [dict get $area $key]] || [dict get $area $key] <= 0} {
                error "gate area [list $area]: no positive $key"
            }
        }
        set logs [expr {$logs + log([dict get $area sigma_mv] * sqrt([dict get $area w] * [dict get $area l]))}]
    }
    return [expr {exp($logs / [llength $areas])}]
}

# Runs the pairs at both areas; returns the areas with their figures and the fitted AVT
proc gmid::mismatch {kitname device folder} {
    variable fit_areas
    variable fit_pairs
    variable fit_seeds
    set kit [kit $kitname $device]
    set least [dict get $kit models $device min_l]
    set areas {}
    foreach area $fit_areas seed $fit_seeds {
        lassign $area width length
        if {$length eq "min"} {
            set length $least
        }
        set figures [pairs $kitname $device $width $length $fit_pairs $seed [file join $folder ${width}x$length]]
        set figures [dict merge [dict create w $width l $length pairs $fit_pairs seed $seed] $figures]
        dict set figures avt_mv_um [expr {[dict get $figures sigma_mv] * sqrt($width * $length)}]
        lappend areas $figures
    }
    return [dict create kit $kitname device $device corner $gmid::mismatch_corner areas $areas avt_mv_um [fit $areas]]
}

# AVT FILE
proc gmid::write_avt {path result} {
    set lines [list "# Pelgrom fit written by gmid/mismatch.tcl; built, never committed"]
    foreach key {kit device corner} {
        lappend lines "$key [dict get $result $key]"
    }
    foreach area [dict get $result areas] {
        set fields {}
        foreach key {w l pairs seed sigma_mv mean_mv avt_mv_um} {
            set value [dict get $area $key]
            lappend fields $key [expr {[string is double -strict $value] ? [format %.6g $value] : $value}]
        }
        lappend lines "area $fields"
    }
    lappend lines "avt_mv_um [format %.6g [dict get $result avt_mv_um]]" "end"
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
}

proc gmid::read_avt {path} {
    if {![file readable $path]} {
        error "AVT file $path: not found (make tables builds it)"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines end] ne "end"} {
        error "AVT file $path: no end line, the file is cut"
    }
    set result [dict create areas {}]
    foreach line [lrange $lines 0 end-1] {
        if {[string index $line 0] eq "#"} continue
        if {![regexp {^(\w+) (.+)$} $line -> key value]} {
            error "AVT file $path: can't read '$line'"
        }
        switch -- $key {
            kit - device - corner {
                dict set result $key $value
            }
            area {
                if {[catch {dict size $value}] || [llength $value] != 14} {
                    error "AVT file $path: can't read the area '$value'"
                }
                dict lappend result areas $value
            }
            avt_mv_um {
                if {![string is double -strict $value] || $value <= 0} {
                    error "AVT file $path: avt_mv_um $value is not a positive number"
                }
                dict set result avt_mv_um $value
            }
            default {
                error "AVT file $path: unknown key $key"
            }
        }
    }
    foreach key {kit device corner avt_mv_um} {
        if {![dict exists $result $key]} {
            error "AVT file $path: no $key"
        }
    }
    if {[llength [dict get $result areas]] < 2} {
        error "AVT file $path: fewer than two gate areas"
    }
    return $result
}

# AVT of a device, after checking that the kit and device exist on this machine
proc gmid::avt {kitname device} {
    kit $kitname $device
    return [dict get [read_avt [avt_path $kitname $device]] avt_mv_um]
}

# Every AVT file that make builds
proc gmid::avt_targets {} {
    set paths {}
    foreach kit [table_kits] {
        foreach device [dict keys [dict get $kit models]] {
            lappend paths [avt_path [dict get $kit name] $device]
        }
    }
    return $paths
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: mismatch.tcl targets | mismatch.tcl fit build/gmid/KIT/DEVICE.avt"
    set command [lindex $argv 0]
    if {$command eq "targets" && [llength $argv] == 1} {
        if {[catch {gmid::avt_targets} paths]} {
            puts stderr "mismatch.tcl: $paths"
            exit 1
        }
        puts [join [lmap path $paths {string range $path [string length $sizes::root/] end}] \n]
        exit 0
    }
    if {$command ne "fit" || [llength $argv] != 2
        || ![regexp {(?:^|/)build/gmid/([a-z0-9_]+)/([A-Za-z0-9_]+)\.avt$} [lindex $argv 1] -> kitname device]} {
        puts stderr $usage
        exit 2
    }
    set folder [file join $sizes::root build gmid runs $kitname.$device.mismatch]
    if {[catch {gmid::mismatch $kitname $device $folder} result]} {
        puts stderr "mismatch.tcl: $result"
        exit 1
    }
    gmid::write_avt [file normalize [lindex $argv 1]] $result
    file delete -force $folder
}
