# Copies of signoff's rc netlist with each twin net's capacitance pieces on the nodes that mirror its twin's

namespace eval twins {
    # Twin nets of the extracted cell, the leading net of each pair first
    variable pairs {lp ln dp dn INP INN OUTP OUTN}
    # Resistor values are compared at this relative tolerance, since a mirrored shape may round apart
    variable tolerance 1e-3
}

# ------------------------------------------------------------------------------------------------ READING

# Net of a node: signoff's rc extraction names each piece of a net NET__PIECE, and a net's own node bears its name
proc twins::net_of {node where} {
    set at [string first __ $node]
    if {$at < 0} {
        return $node
    }
    if {$at == 0} {
        error "$where: node '$node' names no net before its '__'"
    }
    return [string range $node 0 [expr {$at - 1}]]
}

# Elements of the netlist as {kind name nodes rest line}, kind R, C, X or text for comments and dot lines
proc twins::parse {text name} {
    set elements {}
    set number 0
    set devices 0
    foreach line [split $text \n] {
        incr number
        set where "netlist $name line $number"
        set fields [regexp -all -inline {\S+} $line]
        set first [string toupper [string index [lindex $fields 0] 0]]
        if {![llength $fields] || $first eq "*"} {
            lappend elements [list text {} {} {} $line]
            continue
        }
        switch -- $first {
            . {
                if {![regexp -nocase {^\.(subckt|ends)$} [lindex $fields 0]]} {
                    error "$where: '$line' is no .subckt or .ends"
                }
                lappend elements [list text {} {} {} $line]
            }
            R - C {
                if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
                    error "$where: '$line' is not NAME NODE NODE VALUE"
                }
                lassign $fields element a b value
                net_of $a $where
                net_of $b $where
                lappend elements [list $first $element [list $a $b] $value $line]
            }
            X {
                # Nodes run up to the model, the last field before the first parameter
                set model [lsearch -glob $fields *=*]
                if {$model < 3} {
                    error "$where: '$line' is not NAME NODE ... MODEL PARAMETER=VALUE ..."
                }
                set nodes [lrange $fields 1 [expr {$model - 2}]]
                foreach node $nodes {
                    net_of $node $where
                }
                lappend elements [list X [lindex $fields 0] $nodes [lrange $fields [expr {$model - 1}] end] $line]
                incr devices
            }
            default {
                error "$where: '$line' is no element that signoff's extraction writes"
            }
        }
    }
    if {!$devices} {
        error "netlist $name holds no device"
    }
    return $elements
}

# ------------------------------------------------------------------------------------------------ MATCHING

# The twin of a net, or the net itself
proc twins::twin_of {net} {
    variable pairs
    set at [lsearch -exact $pairs $net]
    if {$at < 0} {
        return $net
    }
    return [lindex $pairs [expr {$at ^ 1}]]
}

# First colour of each node of a net: the devices that it meets, with the nets of every device terminal seen from
# the leading side, so that a node and its mirror image start alike. Every device is a MOSFET of drain, gate,
# source and bulk. The node that bears the net's name is no mark, since the extraction gives that name to the
# first node in the order of names.
proc twins::first_colours {elements net leading} {
    set colours [dict create]
    foreach element $elements {
        lassign $element kind name nodes rest
        if {$kind ni {R C X}} continue
        foreach node $nodes {
            if {[net_of $node $name] eq $net && ![dict exists $colours $node]} {
                dict set colours $node {}
            }
        }
        if {$kind ne "X"} continue
        # Drain and source are one role, since a mirrored device may swap them, and so are its junction areas
        set seen [lmap node $nodes {
            set other [net_of $node $name]
            expr {$other eq $net ? "self" : ($leading ? $other : [twin_of $other])}
        }]
        set terminals [list [lsort [list [lindex $seen 0] [lindex $seen 2]]] {*}[lrange $seen 1 1] {*}[lrange $seen 3 end]]
        set device [lmap field $rest {expr {[regexp {^(ad|as|pd|ps)=} $field] ? [continue] : $field}}]
        set position 0
        foreach node $nodes {
            if {[net_of $node $name] eq $net} {
                set role [expr {$position in {0 2} ? "channel" : $position}]
                dict lappend colours $node [list $role $terminals $device]
            }
            incr position
        }
    }
    dict for {node colour} $colours {
        dict set colours $node [lsort $colour]
    }
    return $colours
}

# Resistors within a net as {a b value}
proc twins::resistors {elements net} {
    set edges {}
    foreach element $elements {
        lassign $element kind name nodes value
        if {$kind ne "R"} continue
        lassign $nodes a b
        if {[net_of $a $name] eq $net && [net_of $b $name] eq $net && $a ne $b} {
            lappend edges [list $a $b $value]
        }
    }
    return $edges
}

# Colours refined by the colours and resistor values of each node's neighbours until they split no further
proc twins::refine {colours edges} {
    set neighbours [dict create]
    foreach edge $edges {
        lassign $edge a b value
        set key [format %.3g $value]
        dict lappend neighbours $a [list $key $b]
        dict lappend neighbours $b [list $key $a]
    }
    set count 0
    while 1 {
        set next [dict create]
        set names [dict create]
        dict for {node colour} $colours {
            set around {}
            if {[dict exists $neighbours $node]} {
                foreach neighbour [dict get $neighbours $node] {
                    lappend around [list [lindex $neighbour 0] [dict get $colours [lindex $neighbour 1]]]
                }
            }
            set text [list $colour [lsort $around]]
            if {![dict exists $names $text]} {
                dict set names $text [dict size $names]
            }
            dict set next $node [dict get $names $text]
        }
        set colours $next
        if {[dict size $names] == $count} {
            return $colours
        }
        set count [dict size $names]
    }
}

# Map from each node of net a to the node of its twin b that mirrors it, or an error saying why there is none
proc twins::match {elements a b} {
    variable tolerance
    set colours [dict merge [first_colours $elements $a 1] [first_colours $elements $b 0]]
    set edges_a [resistors $elements $a]
    set edges_b [resistors $elements $b]
    set nodes_a [lsort [lmap node [dict keys $colours] {expr {[net_of $node m] eq $a ? $node : [continue]}}]]
    set nodes_b [lsort [lmap node [dict keys $colours] {expr {[net_of $node m] eq $b ? $node : [continue]}}]]
    if {[llength $nodes_a] != [llength $nodes_b] || [llength $edges_a] != [llength $edges_b]} {
        error "$a and $b: [llength $nodes_a] and [llength $nodes_b] nodes, [llength $edges_a] and [llength $edges_b] resistors"
    }
    # Nodes alike after refining are split by giving one pair its own colour, then refining again
    set marks 0
    while 1 {
        set colours [refine $colours [concat $edges_a $edges_b]]
        set classes [dict create]
        foreach node $nodes_a {
            dict lappend classes [dict get $colours $node] $node
        }
        set ambiguous {}
        set map [dict create]
        dict for {colour members} $classes {
            set twins [lmap node $nodes_b {expr {[dict get $colours $node] == $colour ? $node : [continue]}}]
            if {[llength $twins] != [llength $members]} {
                error "$a and $b: their resistor networks do not correspond"
            }
            if {[llength $members] == 1} {
                dict set map [lindex $members 0] [lindex $twins 0]
            } elseif {$ambiguous eq ""} {
                set ambiguous [list [lindex $members 0] [lindex $twins 0]]
            }
        }
        if {$ambiguous eq ""} break
        incr marks
        lassign $ambiguous one other
        dict set colours $one [list mark $marks]
        dict set colours $other [list mark $marks]
    }
    # Every resistor of a must meet one of b's of the same value between the mirrored nodes
    set values [dict create]
    foreach edge $edges_b {
        lassign $edge x y value
        dict lappend values [lsort [list $x $y]] $value
    }
    foreach edge $edges_a {
        lassign $edge x y value
        set key [lsort [list [dict get $map $x] [dict get $map $y]]]
        set found 0
        if {[dict exists $values $key]} {
            foreach other [dict get $values $key] {
                if {abs($other - $value) <= $tolerance * max(abs($value), abs($other))} {
                    set found 1
                }
            }
        }
        if {!$found} {
            error "$a and $b: their resistor networks do not correspond"
        }
    }
    return $map
}

# ------------------------------------------------------------------------------------------------ MOVING

# Nodes of a net that carry a capacitor end
proc twins::pieces {elements net} {
    set found {}
    foreach element $elements {
        lassign $element kind name nodes
        if {$kind ne "C"} continue
        foreach node $nodes {
            if {[net_of $node $name] eq $net} {
                lappend found $node
            }
        }
    }
    return [lsort -unique $found]
}

# Resistance from a net's own node to each of its nodes along the least path
proc twins::distances {elements net} {
    set edges [resistors $elements $net]
    set distance [dict create $net 0.0]
    set changed 1
    while {$changed} {
        set changed 0
        foreach edge $edges {
            lassign $edge x y value
            foreach {from to} [list $x $y $y $x] {
                if {![dict exists $distance $from]} continue
                set through [expr {[dict get $distance $from] + $value}]
                if {![dict exists $distance $to] || $through < [dict get $distance $to]} {
                    dict set distance $to $through
                    set changed 1
                }
            }
        }
    }
    return $distance
}

# Renames of follower's nodes that put its pieces on the nodes mirroring the leader's; map takes leader to follower
proc twins::moves {elements leader follower map} {
    set wanted [lsort [lmap node [pieces $elements $leader] {dict get $map $node}]]
    set held [pieces $elements $follower]
    set from [lmap node $held {expr {$node in $wanted ? [continue] : $node}}]
    set to [lmap node $wanted {expr {$node in $held ? [continue] : $node}}]
    if {[llength $from] != [llength $to]} {
        error "$leader and $follower: [llength $wanted] and [llength $held] nodes carry capacitance"
    }
    # Pieces pair up in the order of their resistance from the net's own node
    set distance [distances $elements $follower]
    set order {}
    foreach list [list $from $to] {
        set keyed [lmap node $list {
            list [expr {[dict exists $distance $node] ? [dict get $distance $node] : Inf}] $node
        }]
        lappend order [lmap pair [lsort -real -index 0 [lsort -index 1 $keyed]] {lindex $pair 1}]
    }
    set renames [dict create]
    foreach old [lindex $order 0] new [lindex $order 1] {
        dict set renames $old $new
    }
    return $renames
}

# The two copies' texts, with a line for each pair saying what moved: {leading following notes}. In the leading
# copy each pair's second net follows the first, in the following copy the first follows the second.
proc twins::copies {text name} {
    variable pairs
    set elements [parse $text $name]
    set renames {leading {} following {}}
    set notes {}
    foreach {a b} $pairs {
        if {[catch {match $elements $a $b} map]} {
            lappend notes "$map, so their pieces stay where the extraction put them"
            continue
        }
        set inverse [dict create]
        dict for {x y} $map {
            dict set inverse $y $x
        }
        set leading [moves $elements $a $b $map]
        set following [moves $elements $b $a $inverse]
        dict set renames leading [dict merge [dict get $renames leading] $leading]
        dict set renames following [dict merge [dict get $renames following] $following]
        lappend notes "$a and $b: [dict size $leading] of their pieces sit on nodes that do not mirror each other"
    }
    set texts {}
    foreach copy {leading following} {
        set moved [dict get $renames $copy]
        set lines {}
        foreach element $elements {
            lassign $element kind element_name nodes value line
            if {$kind eq "C"} {
                set nodes [lmap node $nodes {expr {[dict exists $moved $node] ? [dict get $moved $node] : $node}}]
                set line [join [list $element_name {*}$nodes $value] " "]
            }
            lappend lines $line
        }
        lappend texts [join $lines \n]
    }
    return [list {*}$texts $notes]
}
