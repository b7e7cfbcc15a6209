#!/usr/bin/env tclsh
# Node budgets: the extracted cell's wiring against the kit's wiring budgets, and the balance of its mirrored pairs

set budgets_here [file dirname [file normalize [info script]]]
source [file join $budgets_here wiring.tcl]
source [file join $budgets_here budgets_imbalance.tcl]

namespace eval budgets {}

# BUDGETS
# Budgets of a kit as a list of {node partner fF}, where partner is total or a partner net
proc budgets::budgets {kitname} {
    set kit [sizes::kit $kitname]
    if {![dict exists $kit wiring_budgets]} {
        error "kit $kitname has no wiring_budgets"
    }
    return [parse $kitname [dict get $kit wiring_budgets]]
}

# A pair given twice, in either order, fails, because the two budgets would contradict each other
proc budgets::parse {kitname entries} {
    if {[catch {llength $entries} count] || $count == 0 || $count % 3} {
        error "kit $kitname: wiring_budgets is not a list of node, total or partner, and fF"
    }
    set result {}
    set seen {}
    foreach {node partner budget} $entries {
        if {$node ni $wiring::nodes} {
            error "kit $kitname: wiring budget on $node, which is not a node (nodes: $wiring::nodes)"
        }
        if {$partner ne "total" && ($partner ni $wiring::partners || $partner eq $node)} {
            error "kit $kitname: wiring budget of $node to $partner, which is neither total nor a partner net of $node"
        }
        if {![string is double -strict $budget] || $budget <= 0} {
            error "kit $kitname: wiring budget '$budget' of $node $partner is not a number of fF above zero"
        }
        if {[list $node $partner] in $seen} {
            error "kit $kitname: wiring budget of $node $partner is given twice"
        }
        lappend seen [list $node $partner] [list $partner $node]
        lappend result [list $node $partner $budget]
    }
    return $result
}

# CHECK
# Each budget against a measured nodes file, as rows {node partner figure_fF budget_fF verdict}, verdict ok or over
# scales is a list of {node partner ratio} from budgets::scales, one for each budget in the kit's order; without it
# every budget stands as the kit gives it.
proc budgets::check {kitname nodes_path {scales ""}} {
    set budgets [budgets $kitname]
    set ratios [ratios $kitname $budgets $scales]
    set measured [wiring::read_nodes $nodes_path]
    set rows {}
    foreach entry $budgets ratio $ratios {
        lassign $entry node partner budget
        if {$partner eq "total"} {
            set figure [dict get $measured $node wiring]
        } else {
            set figure [dict get $measured $node partners $partner]
        }
        set budget [expr {$budget * $ratio}]
        lappend rows [list $node $partner $figure $budget [expr {$figure > $budget ? "over" : "ok"}]]
    }
    return $rows
}

proc budgets::ratios {kitname budgets scales} {
    if {$scales eq ""} {
        return [lmap entry $budgets {expr {1.0}}]
    }
    if {[llength $scales] != [llength $budgets]} {
        error "[llength $scales] scales for the [llength $budgets] wiring budgets of kit $kitname"
    }
    set ratios {}
    foreach entry $budgets scale $scales {
        lassign $scale node partner ratio
        if {[llength $scale] != 3 || [list $node $partner] ne [lrange $entry 0 1]
                || ![string is double -strict $ratio] || $ratio < 1} {
            error "scale '$scale' is not a ratio of 1 or more for the budget [join [lrange $entry 0 1] { }]"
        }
        lappend ratios $ratio
    }
    return $ratios
}

# SCALES
# For each budget, the wiring table's prediction on sizes over its prediction on reference_sizes, and never
# below 1, as a list of {node partner ratio}
proc budgets::scales {kitname sizes reference_sizes} {
    set budgets [budgets $kitname]
    set design [predictions $kitname $sizes $budgets]
    set reference [predictions $kitname $reference_sizes $budgets]
    set result {}
    foreach entry $budgets farads $design reference_farads $reference {
        lassign $entry node partner
        if {$reference_farads <= 0} {
            error "the wiring table predicts no wiring for $node $partner on the reference, so its budget can't be scaled"
        }
        lappend result [list $node $partner [expr {max(1.0, $farads / $reference_farads)}]]
    }
    return $result
}

# The wiring table's prediction in farads for each budget: a node's total, or the row of a pair in either order
proc budgets::predictions {kitname sizes budgets} {
    set couplings [wiring::couplings $kitname $sizes]
    set result {}
    foreach entry $budgets {
        lassign $entry node partner
        if {$partner eq "total"} {
            lappend result [wiring::capacitance $kitname $sizes $node]
            continue
        }
        set found [lsearch -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $couplings $node] $partner]
        if {$found eq ""} {
            set found [lsearch -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $couplings $partner] $node]
        }
        if {$found eq ""} {
            error "the wiring table of $kitname has no row for $node-$partner, so its budget can't be scaled"
        }
        lappend result [lindex $found 2]
    }
    return $result
}

# COMMAND LINE
# The nodes file must be measured on the sizes that the command names, as the first line of the file says
proc budgets::measured_on {sizes_path nodes_path} {
    if {![file readable $nodes_path]} {
        error "measured nodes $nodes_path: not found"
    }
    set channel [open $nodes_path]
    set first [gets $channel]
    close $channel
    set wanted [wiring::from_root $sizes_path]
    if {![regexp {^# tclsh sizer/wiring.tcl measure (\S+) } $first -> measured] || $measured ne $wanted} {
        error "measured nodes $nodes_path: the first line does not name the measure command on $wanted"
    }
}

# OPEN BUDGETS
# Budgets still open, from rows 'budget:KIT:NODE:PARTNER reason' of a list
proc budgets::open_list {kitname path} {
    set known [lmap entry [budgets $kitname] {lrange $entry 0 1}]
    return [open_rows budget $kitname $path $known "no budget of kit $kitname"]
}

# Rows 'KIND:KIT:NODE:PARTNER reason' of a list for kit, as {node partner}, each of them one of known
# Comments, rows of another kind and rows of another kit are read past; what names none of known fails.
proc budgets::open_rows {kind kitname path known unknown} {
    if {![file readable $path]} {
        error "list of open budgets $path: not found"
    }
    set result {}
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {![string match "$kind:*" $line]} continue
        if {![regexp "^$kind:(\[^:\\s\]+):(\[^:\\s\]+):(\[^:\\s\]+)\\s+\\S" $line -> kit node partner]} {
            error "list of open budgets $path: '$line' is not '$kind:KIT:NODE:PARTNER reason'"
        }
        if {$kit ne $kitname} continue
        if {[list $node $partner] ni $known} {
            error "list of open budgets $path: $kind:$kit:$node:$partner names $unknown"
        }
        lappend result [list $node $partner]
    }
    return $result
}

# Table of the check and of the pair imbalance, and how many rows fail
# A row over its budget fails unless the list of open budgets holds it, and a listed budget that is met fails too.
proc budgets::command {sizes_path nodes_path {reference_path ""} {open_path ""}} {
    set sizes [sizes::read $sizes_path]
    set kitname [dict get $sizes kit name]
    measured_on $sizes_path $nodes_path
    set scales ""
    set lines {}
    if {$reference_path ne ""} {
        set scales [scales $kitname $sizes [sizes::read $reference_path]]
        lappend lines "budgets scaled by the wiring table's prediction on $sizes_path over $reference_path"
    }
    lappend lines [format "%-5s %-7s %9s %9s %s" node partner figure_fF budget_fF verdict]
    set open [expr {$open_path eq "" ? {} : [open_list $kitname $open_path]}]
    set open_imbalances [expr {$open_path eq "" ? {} : [open_imbalances $kitname $open_path]}]
    set over 0
    set failed 0
    foreach row [check $kitname $nodes_path $scales] {
        lassign $row node partner figure budget verdict
        set listed [expr {[list $node $partner] in $open}]
        if {$verdict eq "over"} {
            incr over
            if {$listed} { set verdict "over, open" } else { incr failed }
        } elseif {$listed} {
            set verdict "ok, but listed open: remove the row budget:$kitname:$node:$partner"
            incr failed
        }
        lappend lines [format "%-5s %-7s %9.4f %9.4f %s" $node $partner $figure $budget $verdict]
    }
    lappend lines "$over of [llength [budgets $kitname]] budgets over, $failed failing"
    lassign [imbalance_table $kitname $nodes_path $open_imbalances] imbalances_failed imbalance_lines
    lappend lines "" {*}$imbalance_lines
    return [list [expr {$failed + $imbalances_failed}] [join $lines \n]]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments [lrange $argv 1 end]
    set open_path ""
    if {[lindex $arguments end-1] eq "--open"} {
        set open_path [lindex $arguments end]
        set arguments [lrange $arguments 0 end-2]
    }
    if {[lindex $argv 0] ne "check" || [llength $arguments] ni {2 3}} {
        puts stderr "usage: budgets.tcl check SIZES NODES_TSV ?REFERENCE_SIZES? ?--open FILE?"
        exit 2
    }
    lassign [concat $arguments {""}] sizes_path nodes_path reference_path
    if {[catch {budgets::command $sizes_path $nodes_path $reference_path $open_path} result]} {
        puts stderr "budgets.tcl: $result"
        exit 1
    }
    lassign $result failed text
    puts $text
    exit [expr {$failed > 0}]
}
