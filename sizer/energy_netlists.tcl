# Netlists of the energy split: the cell's instances, VDD's paths through 0 V sources and the wiring by group of nets

source [file join [file dirname [file normalize [info script]]] energy.tcl]

namespace eval energy_split {
    variable ports {CLK INP INN OUTP OUTN VDD VSS}
}

# ------------------------------------------------------------------------------------------------ INSTANCES

# Instances of the boosted cell as {instance spice_model nets width_um}, width summed over units and fingers
proc energy_split::instances {sizes} {
    set kit [dict get $sizes kit]
    set rows {}
    foreach {instance name nets} [netlist::instances boosted] {
        set device [dict get $sizes devices $name]
        set width [expr {[dict get $device units] * [dict get $device fingers] * [dict get $device w]}]
        lappend rows [list $instance [dict get $kit models [dict get $device model] spice] $nets $width]
    }
    return $rows
}

# Instances with a drain, gate or source on VDD, in the order of netlist::instances
proc energy_split::fed {sizes} {
    set names {}
    foreach row [instances $sizes] {
        if {"VDD" in [lrange [lindex $row 2] 0 2]} {
            lappend names [lindex $row 0]
        }
    }
    return $names
}

proc energy_split::path_names {sizes} {
    return [concat [fed $sizes] bulk wiring]
}

# Nets of the cell: its ports and the inner nets of its instances
proc energy_split::nets {sizes} {
    variable ports
    set nets $ports
    foreach row [instances $sizes] {
        lappend nets {*}[lindex $row 2]
    }
    return [lsort -unique $nets]
}

# Instances that an extracted device may be, by model and by drain, gate and source, drain and source either way
proc energy_split::matches {sizes model nets} {
    lassign [lmap net $nets {wiring::net_of $net}] drain gate source
    set found {}
    foreach row [instances $sizes] {
        lassign $row instance spice wanted
        lassign $wanted d g s
        if {$spice ne $model || $g ne $gate} continue
        if {($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain)} {
            lappend found $instance
        }
    }
    return $found
}

# ------------------------------------------------------------------------------------------------ PATHS

# Writes a copy of a cell netlist with VDD's paths through 0 V sources; returns a dict of source to path
# Each device's drain, gate or source on a piece of VDD goes through a source of its own, and the bulk
# terminals and the capacitors' VDD ends through one source for each piece of VDD that they sit on. Resistors
# of an rc extraction join the pieces, so a single source for every bulk would short them; the sources sit
# in series where each element meets its piece, which leaves the circuit as it was. Elements with every
# terminal on VDD (resistors and capacitors between pieces, dummies) exchange no net charge with the rest
# and stay as they are.
proc energy_split::instrument {sizes input output} {
    wiring::elements $input
    set rows [instances $sizes]
    set fed [fed $sizes]
    set channel [open $input]
    set lines [split [read $channel] \n]
    close $channel
    set sources [dict create]
    set added {}
    set shared [dict create]
    set widths [dict create]
    set written {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [string index [string trim $line] 0]]
        if {[regexp -nocase {^\.ends$} [lindex $words 0]]} {
            lappend written {*}$added $line
            set added {}
        } elseif {$first eq "X" && [llength $words] >= 6} {
            set name [lindex $words 0]
            set terminals [lrange $words 1 4]
            set model [lindex $words 5]
            set on [lmap net $terminals {wiring::net_of $net}]
            if {[llength [lsort -unique $on]] == 1} {
                lappend written $line
                continue
            }
            set found [matches $sizes $model $terminals]
            if {![llength $found]} {
                error "netlist $input: device $name ($model on [join $on { }]) is no instance of the cell"
            }
            set instance [lindex $found 0]
            set fed_found [lmap item $found {expr {$item in $fed}}]
            if {[llength $found] > 1 && [tcl::mathop::+ {*}$fed_found]} {
                error "netlist $input: device $name ($model on [join $on { }]) may be any of [join $found {, }]"
            }
            if {$instance in $fed} {
                if {![regexp {(?:^|\s)w=(\S+)} $line -> width]} {
                    error "netlist $input: device $name has no w"
                }
                dict set widths $instance [expr {([dict exists $widths $instance] ? [dict get $widths $instance] : 0.0) + $width}]
                set pieces [dict create]
                foreach index {0 1 2} {
                    set piece [lindex $terminals $index]
                    if {[wiring::net_of $piece] ne "VDD"} continue
                    if {![dict exists $pieces $piece]} {
                        set source vsplit[expr {[dict size $sources] + 1}]
                        dict set pieces $piece $source
                        dict set sources $source $instance
                        lappend added "$source $piece ${source}_node 0"
                    }
                    lset terminals $index [dict get $pieces $piece]_node
                }
            }
            set bulk [lindex $terminals 3]
            if {[wiring::net_of $bulk] eq "VDD"} {
                lset terminals 3 [shared_node bulk $bulk]
            }
            lappend written [join [concat $name $terminals [lrange $words 5 end]] " "]
        } elseif {$first eq "C" && [llength $words] == 4} {
            lassign $words name a b value
            set on [lmap net [list $a $b] {expr {[wiring::net_of $net] eq "VDD"}}]
            if {[lindex $on 0] != [lindex $on 1]} {
                set index [lsearch $on 1]
                set ends [list $a $b]
                lset ends $index [shared_node wiring [lindex $ends $index]]
                set line [join [concat $name $ends $value] " "]
            }
            lappend written $line
        } elseif {$first eq "R" && [llength $words] == 4} {
            lassign $words name a b
            if {([wiring::net_of $a] eq "VDD") != ([wiring::net_of $b] eq "VDD")} {
                error "netlist $input: resistor $name joins VDD to [wiring::net_of [expr {[wiring::net_of $a] eq "VDD" ? $b : $a}]]"
            }
            lappend written $line
        } else {
            lappend written $line
        }
    }
    if {[llength $added]} {
        error "netlist $input: no .ends to put the sources before"
    }
    if {![dict size $sources]} {
        error "netlist $input: nothing in it is fed by VDD"
    }
    foreach row $rows {
        lassign $row instance spice nets width
        if {$instance ni $fed} continue
        if {![dict exists $widths $instance]} {
            error "netlist $input: no device of $instance, which VDD feeds"
        }
        if {abs([dict get $widths $instance] - $width) > 0.01 * $width} {
            error "netlist $input: $instance has [dict get $widths $instance] um of $spice, the sizes $width um"
        }
    }
    set channel [open $output w]
    puts $channel [join $written \n]
    close $channel
    return $sources
}

# Node behind the source of a path shared by every element of that path on one piece of VDD
proc energy_split::shared_node {path piece} {
    upvar 1 shared shared sources sources added added
    if {![dict exists $shared "$path $piece"]} {
        set source vsplit[expr {[dict size $sources] + 1}]
        dict set shared "$path $piece" $source
        dict set sources $source $path
        lappend added "$source $piece ${source}_node 0"
    }
    return [dict get $shared "$path $piece"]_node
}

# ------------------------------------------------------------------------------------------------ GROUPS

# Capacitors of a netlist as {a b farads}, each end checked against the nets of the cell
proc energy_split::capacitors {sizes path} {
    set known [nets $sizes]
    set found {}
    foreach element [wiring::elements $path] {
        if {[lindex $element 0] ne "C"} continue
        lassign $element kind a b value
        foreach net [list $a $b] {
            if {[wiring::net_of $net] ni $known} {
                error "netlist $path: a capacitor of [format %.4g $value] F sits on $net, which is no net of the cell"
            }
        }
        lappend found [list $a $b $value]
    }
    return $found
}

# Whether a capacitor between pieces a and b belongs to a group of the energy model
proc energy_split::in_group {group a b} {
    return [energy::in_group $group [wiring::net_of $a] [wiring::net_of $b]]
}

# Copy of a netlist with the capacitors that selection picks scaled by factor; selection is all or a group
# Every copy starts from the netlist as extracted, so no group's zeroing reaches another's run.
proc energy_split::scaled {sizes input output selection factor} {
    capacitors $sizes $input
    set channel [open $input]
    set lines [split [read $channel] \n]
    close $channel
    set changed 0
    set written {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [string trim $line] 0]] eq "C" && [llength $words] == 4} {
            lassign $words name a b value
            if {$selection eq "all" || [in_group $selection $a $b]} {
                set line "$name $a $b [expr {$value * $factor}]"
                incr changed
            }
        }
        lappend written $line
    }
    if {!$changed} {
        error "netlist $input: no capacitor in [expr {$selection eq "all" ? "it" : "group $selection"}]"
    }
    set channel [open $output w]
    puts $channel [join $written \n]
    close $channel
    return $changed
}
