# Attempt records of the offset study, read and written from the values of a signoff run

# RECORDS
# An attempt's record: its sizes, the commit and command of its signoff run, the netlist that the run judged
# (layout when the record names none), figures as ROW CORNER VALUE and stretch figures that the run printed no
# value of as ROW CORNER
proc study::record {path} {
    variable netlists
    if {![file readable $path]} {
        error "attempt record $path: not found"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set record [dict create name [file rootname [file tail $path]] netlist layout figures {} unmeasured {}]
    foreach line $lines {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count < 2} {
            error "attempt record $path: can't read '$line'"
        }
        set key [lindex $line 0]
        switch -- $key {
            sizes - commit - command - about {
                dict set record $key [lindex $line 1]
            }
            netlist {
                if {$count != 2 || [lindex $line 1] ni $netlists} {
                    error "attempt record $path: can't read the netlist '$line' (one of $netlists)"
                }
                dict set record netlist [lindex $line 1]
            }
            figure {
                lassign $line -> row corner value
                if {$count != 4 || ![string is double -strict $value]} {
                    error "attempt record $path: can't read the figure '$line'"
                }
                dict set record figures $row $corner $value
            }
            unmeasured {
                lassign $line -> row corner
                if {$count != 3} {
                    error "attempt record $path: can't read the unmeasured figure '$line'"
                }
                dict lappend record unmeasured [list $row $corner]
            }
            default {
                error "attempt record $path: unknown key $key"
            }
        }
    }
    foreach key {sizes commit command about} {
        if {![dict exists $record $key]} {
            error "attempt record $path: no $key"
        }
    }
    foreach {row corner} {decision_time ss_hot energy ff_hot offset_sigma tt} {
        if {![dict exists $record figures $row $corner]} {
            error "attempt record $path: no figure $row at $corner"
        }
    }
    foreach pair [dict get $record unmeasured] {
        if {[dict exists $record figures {*}$pair]} {
            error "attempt record $path: figure [join $pair { at }] is given and unmeasured"
        }
    }
    return $record
}

# Figures of signoff's values.csv as a dict of "row where" to {value netlist}. A kit with no layout yet has
# only schematic items, so the netlist of each figure is kept for the record.
proc study::values {path} {
    variable netlists
    if {![file readable $path]} {
        error "no values file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unknown header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]*),([^,]*),(\w+)$} $line -> row where value unit netlist]} {
            error "$path: can't read the line '$line'"
        }
        set where [lindex [split [string trim $where \"] ,] 0]
        if {![string is double -strict $value]} {
            error "$path: row $row at $where has no value"
        }
        if {$netlist ni $netlists} {
            error "$path: row $row at $where is judged on an unknown netlist $netlist"
        }
        # A row judged on both netlists would make the record's figures depend on the order of the file
        if {[dict exists $values "$row $where"]} {
            error "$path: row $row at $where is given twice"
        }
        dict set values "$row $where" [list $value $netlist]
    }
    return $values
}

# A record from the values.csv of a signoff run. Every figure must come from the same netlist. The stretch row of
# offset at ss_cold may have no value, as when signoff got no figure from some of its samples, or since the row
# moved to make mc-full; the record then says so.
proc study::write_record {output sizes values_path commit command about} {
    set values [values $values_path]
    set figures {}
    foreach row {decision_time cm_ratio energy leakage} {
        foreach corner {tt ss_cold ss_hot ff_hot} {
            lappend figures $row $corner $row 0
        }
    }
    lappend figures offset_sigma tt offset_sigma 0 offset_mean tt offset_mean 0 \
        offset_sigma_ss_cold ss_cold offset_sigma 1
    set lines {}
    set netlist ""
    foreach {row corner as optional} $figures {
        if {![dict exists $values "$row $corner"] && $optional} {
            lappend lines [list unmeasured $as $corner]
            continue
        }
        if {![dict exists $values "$row $corner"]} {
            error "no figure of row $row at $corner in [dict keys $values]"
        }
        lassign [dict get $values "$row $corner"] value judged
        if {$netlist eq ""} {
            set netlist $judged
        } elseif {$judged ne $netlist} {
            error "$values_path: row $row at $corner is judged on the $judged netlist, the rows before it on the $netlist one"
        }
        lappend lines [list figure $as $corner $value]
    }
    set lines [concat [list "# Written by tclsh sizer/study.tcl record from the values of `$command` on commit $commit" \
        [list sizes $sizes] [list about $about] [list commit $commit] [list command $command] [list netlist $netlist]] $lines]
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    return [record $output]
}

# Worst of a row over the corners that a record or prediction holds
proc study::worst {figures row} {
    if {![dict exists $figures $row]} {
        error "no figure of $row"
    }
    return [tcl::mathfunc::max {*}[dict values [dict get $figures $row]]]
}

# Worst corner of a row and its figure, from a dict of corner to figure
proc study::worst_corner {figures} {
    if {![dict size $figures]} {
        error "no figures to pick a worst corner from"
    }
    set worst [tcl::mathfunc::max {*}[dict values $figures]]
    dict for {corner value} $figures {
        if {$value == $worst} {
            return [list $corner $value]
        }
    }
}

# VERDICT
# Binding rows of an attempt against the kit's limits: met rows and missed rows, each missed one with its worst
# corner and figure. Offset is held at tt, where the locked row samples mismatch, and every other row at each
# corner. A figure at its limit meets it, as in signoff.
proc study::verdict {record limits} {
    variable corners
    set met {}
    set missed {}
    foreach row {decision_time cm_ratio energy leakage offset_sigma} {
        if {![dict exists $limits $row]} {
            error "no limit of row $row"
        }
        set figures {}
        foreach corner [expr {$row eq "offset_sigma" ? {tt} : $corners}] {
            if {![dict exists $record figures $row $corner]} {
                error "attempt [dict get $record name] has no figure of $row at $corner"
            }
            dict set figures $corner [dict get $record figures $row $corner]
        }
        lassign [worst_corner $figures] corner worst
        if {$worst <= [dict get $limits $row]} {
            lappend met $row
            continue
        }
        lappend missed [list $row $corner $worst [dict get $limits $row]]
    }
    return [dict create met $met missed $missed]
}

# Words joined as in a sentence: a, b and c
proc study::sentence_list {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}
