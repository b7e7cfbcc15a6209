# Extraction of a drawn variant and its wiring by node and partner net

# NETLIST
# Net of a node name in an extracted netlist: Magic's pieces of NET are named NET__*, and inner nets are in lower case
proc wiring::net_of {name} {
    return [string toupper [regsub {__.*$} $name {}]]
}

# Schematic net of an extracted net name, for the wiring by partner
# Magic may give the substrate and a well names of their own. VSUBS, Magic's substrate node, is the p-substrate,
# which the guard ring ties to VSS. A well piece that Magic names by its corner (w_X_Y) can only be the PMOS row's
# n-well, which its tap ring ties to VDD. Any other name is unknown and fails.
proc wiring::partner_of {name} {
    variable partners
    set net [net_of $name]
    if {$net in $partners} {
        return $net
    }
    if {$net eq "VSUBS"} {
        return VSS
    }
    if {[regexp {^W_N?[0-9]+_N?[0-9]+} $net]} {
        return VDD
    }
    error "net $name is not a net of the cell (nets: $partners, the substrate VSUBS and n-well pieces w_X_Y)"
}

# Elements of a flat netlist: capacitors as {C a b farads name} and devices as {X name nets model parameters}
# Only comments, subcircuit lines, resistors, capacitors and devices are read; any other line fails.
proc wiring::elements {path} {
    if {![file readable $path]} {
        error "netlist $path: not found"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set elements {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [string index $line 0]]
        if {[regexp -nocase {^\.(subckt|ends|end)$} [lindex $words 0]]} continue
        if {$first eq "R" && [llength $words] == 4 && [string is double -strict [lindex $words 3]]} continue
        if {$first eq "C"} {
            lassign $words name a b value
            if {[llength $words] != 4 || ![string is double -strict $value]} {
                error "netlist $path: line $number is not a capacitor 'Cname net net farads': $line"
            }
            if {$value < 0} {
                error "netlist $path: line $number: capacitor $name is negative ($value F)"
            }
            lappend elements [list C $a $b $value $name]
            continue
        }
        if {$first eq "X" && [llength $words] >= 6} {
            set parameters [dict create]
            foreach word [lrange $words 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![string is double -strict $value]} {
                    error "netlist $path: line $number: '$word' is not a numeric parameter"
                }
                dict set parameters [string tolower $key] $value
            }
            lappend elements [list X [lindex $words 0] [lrange $words 1 4] [lindex $words 5] $parameters]
            continue
        }
        error "netlist $path: line $number can't be read: $line"
    }
    return $elements
}

# Wiring between each pair of nets in farads, as a dict of {net partner} in the order of wiring::partners
# Every capacitor counts once, on its pair; one between two pieces of a net joins no other net and is left out.
proc wiring::pairs {path} {
    variable partners
    set sums [dict create]
    foreach element [elements $path] {
        lassign $element kind a b value name
        if {$kind ne "C"} continue
        if {[catch {list [partner_of $a] [partner_of $b]} pair]} {
            error "netlist $path: capacitor $name: $pair"
        }
        lassign $pair a b
        if {$a eq $b} continue
        if {[lsearch -exact $partners $a] > [lsearch -exact $partners $b]} {
            set pair [list $b $a]
        }
        dict set sums $pair [expr {([dict exists $sums $pair] ? [dict get $sums $pair] : 0.0) + $value}]
    }
    return $sums
}

# Wiring of a net to each partner in farads, as a dict over every partner (zero to itself and to those it
# does not touch), from a dict of wiring::pairs
proc wiring::partner_split {pairs net} {
    variable partners
    set result [dict create]
    foreach partner $partners {
        set key [list $net $partner]
        if {[lsearch -exact $partners $net] > [lsearch -exact $partners $partner]} {
            set key [list $partner $net]
        }
        dict set result $partner [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
    }
    return $result
}

# Junction area (um2) and perimeter (um) on each net, from the drain and source of every device
proc wiring::junctions {path} {
    set sums [dict create]
    foreach element [elements $path] {
        lassign $element kind name nets model parameters
        if {$kind ne "X"} continue
        foreach net [list [lindex $nets 0] [lindex $nets 2]] terminal {d s} {
            set net [net_of $net]
            foreach key [list a$terminal p$terminal] {
                if {![dict exists $parameters $key]} {
                    error "netlist $path: device $name has no $key"
                }
            }
            if {![dict exists $sums $net]} {
                dict set sums $net {0.0 0.0}
            }
            lassign [dict get $sums $net] area perimeter
            dict set sums $net [list [expr {$area + [dict get $parameters a$terminal]}] \
                [expr {$perimeter + [dict get $parameters p$terminal]}]]
        }
    }
    return $sums
}

# Summed width of each model, leaving out devices whose terminals are all on one net (dummies)
proc wiring::widths {path} {
    set sums [dict create]
    foreach element [elements $path] {
        lassign $element kind name nets model parameters
        if {$kind ne "X"} continue
        if {[llength [lsort -unique [lmap net $nets {net_of $net}]]] == 1} continue
        if {![dict exists $parameters w]} {
            error "netlist $path: device $name has no w"
        }
        dict set sums $model [expr {([dict exists $sums $model] ? [dict get $sums $model] : 0.0) + [dict get $parameters w]}]
    }
    return $sums
}

# Extracted netlist against its schematic: the same models, each with its summed width within 1 %
proc wiring::same_devices {extracted schematic} {
    set drawn [widths $extracted]
    set wanted [widths $schematic]
    if {[lsort [dict keys $drawn]] ne [lsort [dict keys $wanted]]} {
        error "$extracted has the models [dict keys $drawn], the schematic [dict keys $wanted]"
    }
    dict for {model width} $wanted {
        if {abs([dict get $drawn $model] - $width) > 0.01 * $width} {
            error "$extracted holds [dict get $drawn $model] um of $model, the schematic $width um"
        }
    }
}

# EXTRACTION
# Configuration for signoff extract: the kit's include line and the cell's [[cell]] of signoff/KIT.toml, with
# the variant's layout and schematic
proc wiring::configuration {kitname cell layout schematic} {
    set path [file join $sizes::root signoff $kitname.toml]
    if {![file readable $path]} {
        error "sign-off configuration $path: not found"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set include ""
    set block {}
    set inside 0
    set found ""
    foreach line $lines {
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "\["} {
            if {$inside && $found eq $cell} break
            set inside [expr {$trimmed eq {[[cell]]}}]
            set block {}
            set found ""
            continue
        }
        if {!$inside && [regexp {^include\s*=} $trimmed]} {
            set include $trimmed
        }
        if {!$inside || $trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        regexp {^name\s*=\s*"([^"]*)"$} $trimmed -> found
        if {[regexp {^layout\s*=} $trimmed]} {
            set trimmed "layout = \"$layout\""
        } elseif {[regexp {^schematic\s*=} $trimmed]} {
            set trimmed "schematic = \"$schematic\""
        }
        lappend block $trimmed
    }
    if {$found ne $cell || [llength [lsearch -all -regexp $block {^(layout|schematic) = }]] != 2} {
        error "sign-off configuration $path: no \[\[cell\]\] named $cell with a layout and a schematic"
    }
    if {$include eq ""} {
        error "sign-off configuration $path: no include line"
    }
    return [join [list $include "" {[[cell]]} {*}$block] \n]\n
}

# Path from the project's root
proc wiring::from_root {path} {
    set path [file normalize $path]
    if {[string first $sizes::root/ $path] != 0} {
        error "$path lies outside the project"
    }
    return [string range $path [string length $sizes::root/] end]
}

# Extracts the drawn variant in folder and measures its nodes into folder/nodes.tsv
# The layout is folder/CELL.gds from the layout generator; the schematic and the configuration are written here.
proc wiring::measure {sizes_path folder} {
    # Paths from the project's root, as the configuration and the first line of nodes.tsv give them
    set sizes_path [from_root $sizes_path]
    set folder [from_root $folder]
    set here [pwd]
    cd $sizes::root
    try {
        return [measure_in_root $sizes_path $folder]
    } finally {
        cd $here
    }
}

proc wiring::measure_in_root {sizes_path folder} {
    set sizes [sizes::read $sizes_path]
    set kitname [dict get $sizes kit name]
    set cell [dict get $sizes cell]
    set layout [file join $folder $cell.gds]
    if {![file readable $layout]} {
        error "no layout $layout: draw the variant with the layout generator first"
    }
    set schematic [file join $folder $cell.spice]
    set channel [open $schematic w]
    puts -nonewline $channel [netlist::write $sizes boosted]
    close $channel
    set config [file join $folder $kitname.toml]
    set channel [open $config w]
    puts -nonewline $channel [configuration $kitname $cell $layout $schematic]
    close $channel

    # EXTRACT
    # signoff extract writes every cell to build/extracted/, so the file must be newer than the run's start and
    # hold the variant's devices.
    set start [clock seconds]
    set failed [catch {exec signoff extract $config > [file join $folder extract.log] 2>@1} message]
    if {$failed} {
        error "signoff extract $config failed: [string range $message 0 300] (see $folder/extract.log)"
    }
    set written [file join $sizes::root build extracted $cell.spice]
    if {![file readable $written] || [file mtime $written] < $start} {
        error "signoff extract $config wrote no new $written"
    }
    set extracted [file join $folder extracted.spice]
    file copy -force $written $extracted
    same_devices $extracted $schematic

    set first_line "# tclsh sizer/wiring.tcl measure $sizes_path $folder, on $layout from the layout generator"
    set text [node_lines $extracted $schematic $first_line]
    set channel [open [file join $folder nodes.tsv] w]
    puts $channel $text
    close $channel
    return $text
}

# NODES FILE
# Lines of a nodes file: each node's wiring, in total and to each partner, and its junctions in the schematic
# and the extraction
proc wiring::node_lines {extracted schematic first_line} {
    variable nodes
    variable partners
    set pairs [pairs $extracted]
    set drawn [junctions $extracted]
    set wanted [junctions $schematic]
    set lines [list $first_line "# columns [join [node_columns] { }]"]
    foreach node $nodes {
        set split [partner_split $pairs $node]
        set total [tcl::mathop::+ {*}[dict values $split]]
        if {$total <= 0} {
            error "$extracted has no capacitor on $node"
        }
        set row [list $node [format %.4f [expr {1e15 * $total}]]]
        foreach partner $partners {
            lappend row [format %.4f [expr {1e15 * [dict get $split $partner]}]]
        }
        foreach index {0 1} {
            foreach table [list $wanted $drawn] {
                lappend row [format %.4f [expr {[dict exists $table $node] ? [lindex [dict get $table $node] $index] : 0.0}]]
            }
        }
        lappend lines [join $row \t]
    }
    lappend lines "# end [llength $nodes] rows"
    return [join $lines \n]
}

proc wiring::node_columns {} {
    variable partners
    return [concat node wiring_fF [lmap partner $partners {string cat to_ $partner _fF}] \
        junction_area_schematic_um2 junction_area_extracted_um2 junction_perimeter_schematic_um \
        junction_perimeter_extracted_um]
}

# Nodes of a nodes file, as a dict of node to wiring (total in fF), partners (partner to fF) and junctions
# ({area_schematic area_extracted perimeter_schematic perimeter_extracted})
# The partners of a node must add up to its total within the rounding of the file.
proc wiring::read_nodes {path} {
    variable nodes
    variable partners
    if {![file readable $path]} {
        error "measured nodes $path: not found"
    }
    set channel [open $path]
    set lines [::split [string trimright [read $channel] \n] \n]
    close $channel
    if {![regexp {^# tclsh sizer/wiring.tcl measure } [lindex $lines 0]]} {
        error "measured nodes $path: the first line does not name the measure command"
    }
    if {[lindex $lines end] ne "# end [llength $nodes] rows"} {
        error "measured nodes $path: no end line of [llength $nodes] rows, the file is cut"
    }
    set columns [node_columns]
    if {[lindex $lines 1] ne "# columns [join $columns { }]"} {
        set missing [lmap column $columns {expr {$column in [lrange [lindex $lines 1] 2 end] ? [continue] : $column}}]
        error "measured nodes $path: the columns are not [join $columns { }] (missing: [join $missing { }])"
    }
    set result [dict create]
    foreach line [lrange $lines 2 end-1] {
        if {[string index $line 0] eq "#"} continue
        set values [::split $line \t]
        set node [lindex $values 0]
        if {$node ni $nodes || [llength $values] != [llength $columns] || [dict exists $result $node]} {
            error "measured nodes $path: can't read the line '$line'"
        }
        foreach value [lrange $values 1 end] {
            if {![string is double -strict $value] || $value < 0} {
                error "measured nodes $path: '$value' on $node is not a size"
            }
        }
        set total [lindex $values 1]
        set split [dict create]
        foreach partner $partners value [lrange $values 2 [llength $partners]+1] {
            dict set split $partner $value
        }
        if {[dict get $split $node] != 0} {
            error "measured nodes $path: $node has [dict get $split $node] fF of wiring to itself"
        }
        # Each of the 12 values is rounded to 0.00005 fF, as is the total
        set sum [tcl::mathop::+ {*}[dict values $split]]
        if {abs($sum - $total) > 0.001} {
            error "measured nodes $path: the partners of $node add up to [format %.4f $sum] fF, not its total $total fF"
        }
        dict set result $node [dict create wiring $total partners $split junctions [lrange $values end-3 end]]
    }
    if {[dict size $result] != [llength $nodes]} {
        set missing [lmap node $nodes {expr {[dict exists $result $node] ? [continue] : $node}}]
        error "measured nodes $path: [dict size $result] nodes, expected [llength $nodes] (missing: [join $missing { }])"
    }
    # A pair is one set of capacitors, so both of its nodes must give it alike
    foreach node $nodes {
        foreach partner $nodes {
            set here [dict get $result $node partners $partner]
            set there [dict get $result $partner partners $node]
            if {abs($here - $there) > 0.0001} {
                error "measured nodes $path: $node gives $here fF to $partner, $partner gives $there fF back"
            }
        }
    }
    return $result
}

# Measured nodes of a nodes file, as a dict of node to {wiring_fF area_schematic area_extracted
# perimeter_schematic perimeter_extracted}
proc wiring::measured {path} {
    set result [dict create]
    dict for {node entry} [read_nodes $path] {
        dict set result $node [concat [dict get $entry wiring] [dict get $entry junctions]]
    }
    return $result
}
