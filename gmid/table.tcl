# gm/ID table reader and interpolation

source [file join [file dirname [file normalize [info script]]] .. sizer sizes.tcl]

namespace eval gmid {
    variable columns {l vds vsb vgs id_w gm_id gds_id vt cgg_w cgd_w cdd_w}
    variable header_keys {kit device corner process vdd temp width fingers lengths vds vsb vgs_step points}
}

# KITS
# A kit that has this device, on this machine
proc gmid::kit {kitname device} {
    set kit [sizes::kit $kitname]
    if {![dict exists [dict get $kit models] $device]} {
        error "kit $kitname has no device $device"
    }
    return $kit
}

# Every kit that has table settings
proc gmid::table_kits {} {
    set kits {}
    foreach file [lsort [glob -directory [file join $sizes::root kits] *.tcl]] {
        set kit [sizes::kit [file rootname [file tail $file]]]
        if {[dict exists $kit table_lengths]} {
            lappend kits $kit
        }
    }
    return $kits
}

# Table of a device at a corner
proc gmid::table {kitname device corner} {
    kit $kitname $device
    return [load [file join $sizes::root build gmid $kitname $device.$corner.tsv]]
}

# READ
# Returns a dict: the header values, and nodes, which maps "L VDS VSB" indices to a list for each column
proc gmid::load {path} {
    variable columns
    variable header_keys
    if {![file readable $path]} {
        error "gm/ID table $path: not found (make tables builds it)"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set table [dict create path $path]
    set body {}
    set ended 0
    foreach line $lines {
        if {$ended} {
            error "gm/ID table $path: lines after the end line"
        }
        if {[regexp {^# end (\d+) rows$} $line -> count]} {
            set ended 1
        } elseif {[regexp {^# (\w+) (.+)$} $line -> key value] && $key in [concat $header_keys columns]} {
            if {[dict exists $table $key]} {
                error "gm/ID table $path: $key given twice"
            }
            dict set table $key $value
        } elseif {[string index $line 0] ne "#"} {
            lappend body $line
        }
    }
    if {!$ended} {
        error "gm/ID table $path: no end line, the file is cut"
    }
    foreach key $header_keys {
        if {![dict exists $table $key]} {
            error "gm/ID table $path: no $key in the header"
        }
    }
    if {[dict get $table columns] ne $columns} {
        error "gm/ID table $path: columns [dict get $table columns], expected $columns"
    }
    foreach key {lengths vds vsb} {
        set axis [dict get $table $key]
        foreach value $axis {
            if {![string is double -strict $value]} {
                error "gm/ID table $path: $key value '$value' is not a number"
            }
        }
        if {![llength $axis] || [lsort -real $axis] ne $axis || [llength [lsort -unique -real $axis]] != [llength $axis]} {
            error "gm/ID table $path: $key is not a rising list"
        }
    }
    set points [dict get $table points]
    set step [dict get $table vgs_step]
    if {![string is integer -strict $points] || $points < 2 || ![string is double -strict $step] || $step <= 0} {
        error "gm/ID table $path: points $points or vgs_step $step is not usable"
    }
    set expected [expr {[llength [dict get $table lengths]] * [llength [dict get $table vds]] * [llength [dict get $table vsb]] * $points}]
    if {$count != $expected || [llength $body] != $expected} {
        error "gm/ID table $path: [llength $body] rows and an end line of $count, expected $expected"
    }

    # ROWS
    # Rows come in the order L, VDS, VSB, VGS, and each must sit on its grid point
    set number 0
    set nodes [dict create]
    foreach l [dict get $table lengths] {
        foreach vds [dict get $table vds] {
            foreach vsb [dict get $table vsb] {
                set lists [lrepeat [expr {[llength $columns] - 4}] {}]
                for {set point 0} {$point < $points} {incr point} {
                    set line [lindex $body $number]
                    incr number
                    set values [split $line \t]
                    if {[llength $values] != [llength $columns]} {
                        error "gm/ID table $path: row $number has [llength $values] values, expected [llength $columns]"
                    }
                    foreach value $values {
                        if {![string is double -strict $value]} {
                            error "gm/ID table $path: row $number: '$value' is not a number"
                        }
                    }
                    foreach axis [list $l $vds $vsb [expr {$point * $step}]] value [lrange $values 0 3] name {l vds vsb vgs} {
                        if {abs($axis - $value) > 1e-6} {
                            error "gm/ID table $path: row $number has $name $value, expected $axis"
                        }
                    }
                    set index 0
                    foreach value [lrange $values 4 end] {
                        lset lists $index end+1 $value
                        incr index
                    }
                }
                set key [list [lsearch -exact [dict get $table lengths] $l] \
                    [lsearch -exact [dict get $table vds] $vds] [lsearch -exact [dict get $table vsb] $vsb]]
                set node [dict create]
                foreach column [lrange $columns 4 end] list $lists {
                    dict set node $column $list
                }
                dict set nodes $key $node
            }
        }
    }
    dict set table nodes $nodes
    return $table
}

# INTERPOLATION
# Indices and weights of the grid points around x; a point outside the axis fails
proc gmid::bracket {axis x name} {
    set first [lindex $axis 0]
    set last [lindex $axis end]
    set slack [expr {1e-9 * max(1.0, abs($last))}]
    if {![string is double -strict $x] || $x < $first - $slack || $x > $last + $slack} {
        error "$name $x is outside the table's range $first to $last"
    }
    set index 0
    foreach value $axis {
        if {abs($value - $x) <= $slack} {
            return [list $index 1.0]
        }
        if {$value > $x} {
            set low [lindex $axis [expr {$index - 1}]]
            set weight [expr {double($value - $x) / ($value - $low)}]
            return [list [expr {$index - 1}] $weight $index [expr {1.0 - $weight}]]
        }
        incr index
    }
}

# Fractional VGS index at one node where the key column takes value
proc gmid::position {table node key value path} {
    set points [dict get $table points]
    switch -- $key {
        vgs {
            set top [expr {($points - 1) * [dict get $table vgs_step]}]
            if {![string is double -strict $value] || $value < -1e-9 || $value > $top + 1e-9} {
                error "vgs $value is outside the table's range 0 to $top"
            }
            return [expr {min($points - 1.0, max(0.0, double($value) / [dict get $table vgs_step]))}]
        }
        id_w {
            # From the top down, so that the leakage floor at low VGS is never the branch taken
            set list [dict get $node id_w]
            if {![string is double -strict $value] || $value <= 0} {
                error "id_w $value is not a current density"
            }
            for {set k [expr {$points - 2}]} {$k >= 0} {incr k -1} {
                set low [lindex $list $k]
                set high [lindex $list [expr {$k + 1}]]
                if {$low <= $value && $value <= $high && $high > $low} {
                    return [expr {$k + log(double($value) / $low) / log(double($high) / $low)}]
                }
            }
            error "id_w $value is outside the range of $path"
        }
        gm_id {
            # Above the peak of gm/ID, where it falls as VGS rises
            set list [dict get $node gm_id]
            set peak 0
            for {set k 1} {$k < $points} {incr k} {
                if {[lindex $list $k] > [lindex $list $peak]} {
                    set peak $k
                }
            }
            if {[string is double -strict $value]} {
                for {set k $peak} {$k < $points - 1} {incr k} {
                    set high [lindex $list $k]
                    set low [lindex $list [expr {$k + 1}]]
                    if {$low <= $value && $value <= $high && $high > $low} {
                        return [expr {$k + double($high - $value) / ($high - $low)}]
                    }
                }
            }
            error "gm_id $value is outside the range of $path"
        }
        default {
            error "lookups go by vgs, id_w or gm_id, not by $key"
        }
    }
}

# Column at length l, VDS, VSB and one of vgs, id_w or gm_id; linear between the grid points around it
proc gmid::lookup {table column l vds vsb key value} {
    variable columns
    if {$column ni [concat vgs [lrange $columns 4 end]]} {
        error "no column $column in a gm/ID table"
    }
    set path [dict get $table path]
    set result 0.0
    foreach {li lw} [bracket [dict get $table lengths] $l l] {
        foreach {di dw} [bracket [dict get $table vds] $vds vds] {
            foreach {si sw} [bracket [dict get $table vsb] $vsb vsb] {
                set node [dict get $table nodes [list $li $di $si]]
                set position [position $table $node $key $value $path]
                set k [expr {min(int(floor($position)), [dict get $table points] - 2)}]
                set fraction [expr {$position - $k}]
                if {$column eq "vgs"} {
                    set found [expr {$position * [dict get $table vgs_step]}]
                } else {
                    set list [dict get $node $column]
                    set found [expr {(1.0 - $fraction) * [lindex $list $k] + $fraction * [lindex $list [expr {$k + 1}]]}]
                }
                set result [expr {$result + $lw * $dw * $sw * $found}]
            }
        }
    }
    return $result
}
