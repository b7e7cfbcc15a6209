#!/usr/bin/env tclsh
# Wiring model: the capacitance that the drawn cell adds to each node, its fit from extracted variants and its reader

source [file join [file dirname [file normalize [info script]]] .. emit netlist.tcl]

namespace eval wiring {
    variable folder [file join $sizes::root sizer wiring]
    variable nodes {DP DN LP LN TAIL OUTP OUTN CLK INP INN}
    variable features {strips stubs length}
    variable columns {node constant_fF strips_fF_per_um stubs_fF_each length_fF_per_um rms_fF worst_fF}
    # Right-half nodes and the left-half nodes whose drawing they mirror
    variable mirror {DN DP LN LP OUTN OUTP INN INP}
    variable tables [dict create]
}

# ------------------------------------------------------------------------------------------------ FEATURES

# Finger pitch of a device, as the kit's generator draws it: the gate, a contact and its gap on each side
proc wiring::pitch {kit l} {
    if {![dict exists $kit layout_rules]} {
        error "kit [dict get $kit name] has no layout rules for the finger pitch"
    }
    set rules [dict get $kit layout_rules]
    return [expr {$l + 2 * [dict get $rules gate_to_diffcont] + [dict get $rules contact]}]
}

# Pieces of the drawn cell on a node, as {device strips gate_groups fingers}
# strips counts the source and drain strips on the node and gate_groups the gate bars, each with its stub to a
# channel; fingers counts the gate fingers of the devices that touch the node. The counts follow layout/generate.tcl:
# sources at even columns and drains between fingers, the tail in two halves, and input and boost units of two
# fingers in rows that share each source strip between neighbouring units.
proc wiring::pieces {devices node} {
    variable mirror
    if {[dict exists $mirror $node]} {
        set node [dict get $mirror $node]
    }
    foreach name {tail input boost latch_n latch_p reset_latch reset_drain inverter_n inverter_p} {
        set units($name) [dict get $devices $name units]
        set fingers($name) [expr {$units($name) * [dict get $devices $name fingers]}]
        set drains($name) [expr {$units($name) * (([dict get $devices $name fingers] + 1) / 2)}]
        set sources($name) [expr {$units($name) * ([dict get $devices $name fingers] / 2 + 1)}]
    }
    set half_tail [expr {$fingers(tail) / 2}]
    switch -- $node {
        DP {
            return [list \
                [list input $units(input) 0 $fingers(input)] \
                [list boost $units(boost) 0 $fingers(boost)] \
                [list latch_n $sources(latch_n) 0 $fingers(latch_n)] \
                [list reset_drain $drains(reset_drain) 0 $fingers(reset_drain)]]
        }
        LP {
            return [list \
                [list latch_n $drains(latch_n) 0 $fingers(latch_n)] \
                [list latch_n 0 $units(latch_n) $fingers(latch_n)] \
                [list latch_p $drains(latch_p) 0 $fingers(latch_p)] \
                [list latch_p 0 $units(latch_p) $fingers(latch_p)] \
                [list reset_latch $drains(reset_latch) 0 $fingers(reset_latch)] \
                [list inverter_n 0 $units(inverter_n) $fingers(inverter_n)] \
                [list inverter_p 0 $units(inverter_p) $fingers(inverter_p)]]
        }
        OUTP {
            return [list \
                [list inverter_n $drains(inverter_n) 0 $fingers(inverter_n)] \
                [list inverter_p $drains(inverter_p) 0 $fingers(inverter_p)]]
        }
        TAIL {
            # Each of the two input rows ends in a source strip of its own
            set units_both [expr {2 * ($units(input) + $units(boost))}]
            return [list \
                [list tail [expr {2 * (($half_tail + 1) / 2)}] 0 $fingers(tail)] \
                [list input [expr {$units_both + 2}] 0 [expr {2 * ($fingers(input) + $fingers(boost))}]]]
        }
        CLK {
            return [list \
                [list tail 0 2 $fingers(tail)] \
                [list boost 0 [expr {2 * $units(boost)}] [expr {2 * $fingers(boost)}]] \
                [list reset_latch 0 [expr {2 * $units(reset_latch)}] [expr {2 * $fingers(reset_latch)}]] \
                [list reset_drain 0 [expr {2 * $units(reset_drain)}] [expr {2 * $fingers(reset_drain)}]]]
        }
        INP {
            return [list [list input 0 $units(input) $fingers(input)]]
        }
    }
    error "node $node is not in the wiring model (nodes: $wiring::nodes)"
}

# Size features of a node, as a dict
# strips (um): summed width of the node's source and drain strips, whose local interconnect runs beside the gates.
# stubs: the node's strips and gate bars, each with a metal1 stub and a via1 to its channel track.
# length (um): fingers times pitch of the devices on the node, the length of row that its tracks and gate bars span.
proc wiring::features {sizes node} {
    variable nodes
    if {$node ni $nodes} {
        error "node $node is not in the wiring model (nodes: $nodes)"
    }
    if {![dict exists $sizes devices] || ![dict exists $sizes kit]} {
        error "wiring: [string range $sizes 0 60] is not a sizes dict of sizes::read"
    }
    set kit [dict get $sizes kit]
    set devices [dict get $sizes devices]
    set strips 0.0
    set stubs 0
    set length 0.0
    foreach piece [pieces $devices $node] {
        lassign $piece device count gates fingers
        set strips [expr {$strips + $count * [dict get $devices $device w]}]
        incr stubs [expr {$count + $gates}]
        set length [expr {$length + $fingers * [pitch $kit [dict get $devices $device l]]}]
    }
    return [dict create strips $strips stubs $stubs length $length]
}

# ------------------------------------------------------------------------------------------------ MEASUREMENT

# Net of a node name in an extracted netlist: Magic's pieces of NET are named NET__*, and inner nets are in lower case
proc wiring::net_of {name} {
    return [string toupper [regsub {__.*$} $name {}]]
}

# Elements of a flat netlist: capacitors as {C a b farads} and devices as {X name nets model parameters}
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
            lappend elements [list C $a $b $value]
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

# Capacitance on each net, in farads: every capacitor on the net or one of its pieces, a coupling capacitor
# between two nets on each of them
proc wiring::capacitances {path} {
    set sums [dict create]
    foreach element [elements $path] {
        lassign $element kind a b value
        if {$kind ne "C"} continue
        set a [net_of $a]
        set b [net_of $b]
        # Between pieces of one net
        if {$a eq $b} continue
        foreach net [list $a $b] {
            dict set sums $net [expr {([dict exists $sums $net] ? [dict get $sums $net] : 0.0) + $value}]
        }
    }
    return $sums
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

# ------------------------------------------------------------------------------------------------ EXTRACTION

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
# The layout is folder/CELL.gds from layout/generate.tcl; the schematic and the configuration are written here.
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
    variable nodes
    set sizes [sizes::read $sizes_path]
    set kitname [dict get $sizes kit name]
    set cell [dict get $sizes cell]
    set layout [file join $folder $cell.gds]
    if {![file readable $layout]} {
        error "no layout $layout: draw the variant with layout/generate.tcl first"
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

    # NODES
    set sums [capacitances $extracted]
    set drawn [junctions $extracted]
    set wanted [junctions $schematic]
    set lines [list "# tclsh sizer/wiring.tcl measure $sizes_path $folder, on $layout from layout/generate.tcl" \
        "# node\twiring_fF\tjunction_area_schematic_um2\tjunction_area_extracted_um2\tjunction_perimeter_schematic_um\tjunction_perimeter_extracted_um"]
    foreach node $nodes {
        if {![dict exists $sums $node]} {
            error "$extracted has no capacitor on $node"
        }
        set row [list $node [format %.4f [expr {1e15 * [dict get $sums $node]}]]]
        foreach index {0 1} {
            foreach table [list $wanted $drawn] {
                lappend row [format %.4f [expr {[dict exists $table $node] ? [lindex [dict get $table $node] $index] : 0.0}]]
            }
        }
        lappend lines [join $row \t]
    }
    lappend lines "# end [llength $nodes] rows"
    set channel [open [file join $folder nodes.tsv] w]
    puts $channel [join $lines \n]
    close $channel
    return [join $lines \n]
}

# Measured nodes of a nodes.tsv, as a dict of node to {wiring_fF area_schematic area_extracted perimeter_schematic
# perimeter_extracted}
proc wiring::measured {path} {
    variable nodes
    if {![file readable $path]} {
        error "measured nodes $path: not found"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![regexp {^# tclsh sizer/wiring.tcl measure } [lindex $lines 0]]} {
        error "measured nodes $path: the first line does not name the measure command"
    }
    if {[lindex $lines end] ne "# end [llength $nodes] rows"} {
        error "measured nodes $path: no end line of [llength $nodes] rows, the file is cut"
    }
    set result [dict create]
    foreach line [lrange $lines 0 end-1] {
        if {[string index $line 0] eq "#"} continue
        set values [split $line \t]
        set node [lindex $values 0]
        if {$node ni $nodes || [llength $values] != 6 || [dict exists $result $node]} {
            error "measured nodes $path: can't read the line '$line'"
        }
        foreach value [lrange $values 1 end] {
            if {![string is double -strict $value] || $value < 0} {
                error "measured nodes $path: '$value' on $node is not a size"
            }
        }
        dict set result $node [lrange $values 1 end]
    }
    if {[dict size $result] != [llength $nodes]} {
        error "measured nodes $path: [dict size $result] nodes, expected [llength $nodes]"
    }
    return $result
}

# ------------------------------------------------------------------------------------------------ FIT

# Least squares with every coefficient at zero or above
# Each feature adds metal, so a negative coefficient only fits noise. Every subset of the columns is solved and the
# best one with no negative coefficient is kept, which is the non-negative least-squares solution. Returns
# the coefficients, zero for columns left out.
proc wiring::solve {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $values] || [llength $rows] < $count + 2} {
        error "fit: [llength $rows] points for $count coefficients, at least [expr {$count + 2}] needed"
    }
    set best ""
    set best_sum ""
    for {set mask 1} {$mask < (1 << $count)} {incr mask} {
        set used {}
        for {set i 0} {$i < $count} {incr i} {
            if {$mask & (1 << $i)} { lappend used $i }
        }
        set solution [normal_equations [lmap row $rows {lmap i $used {lindex $row $i}}] $values]
        if {$solution eq "" || [tcl::mathfunc::min {*}$solution] < 0} continue
        set coefficients [lrepeat $count 0.0]
        foreach i $used value $solution {
            lset coefficients $i $value
        }
        set sum 0.0
        foreach residual [residuals $rows $values $coefficients] {
            set sum [expr {$sum + $residual ** 2}]
        }
        if {$best_sum eq "" || $sum < $best_sum - 1e-12 * max(1.0, $best_sum)} {
            set best $coefficients
            set best_sum $sum
        }
    }
    if {$best eq ""} {
        error "fit: no set of columns gives coefficients of zero or above"
    }
    return $best
}

# Least squares by the normal equations and Gaussian elimination; empty when the columns are dependent
proc wiring::normal_equations {rows values} {
    set count [llength [lindex $rows 0]]
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows { set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}] }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values { set sum [expr {$sum + [lindex $row $i] * $value}] }
        lappend matrix [concat $line $sum]
    }
    set scale 0.0
    for {set i 0} {$i < $count} {incr i} {
        set scale [expr {max($scale, abs([lindex $matrix $i $i]))}]
    }
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $k]) <= 1e-9 * $scale} {
            return {}
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $k} continue
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $count} {incr i} {
        lappend solution [expr {[lindex $matrix $i $count] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Fitted minus measured, for each point
proc wiring::residuals {rows values coefficients} {
    set result {}
    foreach row $rows value $values {
        set fitted 0.0
        foreach x $row c $coefficients { set fitted [expr {$fitted + $x * $c}] }
        lappend result [expr {$fitted - $value}]
    }
    return $result
}

# Residual of the largest magnitude, with its sign
proc wiring::worst {residuals} {
    set worst 0.0
    foreach residual $residuals {
        if {abs($residual) > abs($worst)} { set worst $residual }
    }
    return $worst
}

# Fits every node over the variants measured under run_folder/NAME/nodes.tsv and writes sizer/wiring/KIT.tsv
proc wiring::fit {kitname run_folder sizes_paths} {
    variable folder
    variable nodes
    variable features
    variable columns
    sizes::kit $kitname
    set names {}
    set points {}
    foreach path $sizes_paths {
        set name [file tail [regsub {\.sizes\.tcl$} $path {}]]
        if {$name in $names} {
            error "fit: two variants are named $name"
        }
        lappend names $name
        set sizes [sizes::read $path]
        if {[dict get $sizes kit name] ne $kitname} {
            error "fit: $path is a sizes file of kit [dict get $sizes kit name], not $kitname"
        }
        lappend points [list $name $sizes [measured [file join $run_folder $name nodes.tsv]]]
    }
    set rows_out {}
    set report {}
    set junction_report {}
    foreach node $nodes {
        set rows {}
        set values {}
        foreach point $points {
            lassign $point name sizes found
            set x [features $sizes $node]
            lappend rows [concat 1.0 [lmap feature $features {dict get $x $feature}]]
            lappend values [lindex [dict get $found $node] 0]
        }
        # A feature that is zero in every variant has no coefficient to fit
        set kept {}
        for {set i 0} {$i <= [llength $features]} {incr i} {
            if {[tcl::mathfunc::max {*}[lmap row $rows {expr {abs([lindex $row $i])}}]] > 0} { lappend kept $i }
        }
        set solution [solve [lmap row $rows {lmap i $kept {lindex $row $i}}] $values]
        set coefficients [lrepeat [expr {[llength $features] + 1}] 0.0]
        foreach i $kept value $solution { lset coefficients $i $value }
        set residuals [residuals $rows $values $coefficients]
        set sum 0.0
        foreach residual $residuals { set sum [expr {$sum + $residual ** 2}] }
        set rms [expr {sqrt($sum / [llength $residuals])}]
        lappend rows_out [join [concat $node [lmap c $coefficients {format %.5f $c}] [format %.4f $rms] \
            [format %.4f [worst $residuals]]] \t]
        set areas {}
        set perimeters {}
        foreach point $points value $values residual $residuals {
            lappend report [format "# point %s %s %.4f %.4f" [lindex $point 0] $node $value [expr {$value + $residual}]]
            lassign [lrange [dict get [lindex $point 2] $node] 1 end] area_schematic area_extracted perimeter_schematic perimeter_extracted
            if {$area_schematic > 0} {
                lappend areas [expr {100.0 * ($area_extracted - $area_schematic) / $area_schematic}]
                lappend perimeters [expr {100.0 * ($perimeter_extracted - $perimeter_schematic) / $perimeter_schematic}]
            }
        }
        # Junctions reported, not fitted
        # The table holds wiring only; the device models take their junctions from the schematic's areas.
        if {[llength $areas]} {
            lappend junction_report [format "junctions %s, extracted against schematic: area %+.1f to %+.1f %%, perimeter %+.1f to %+.1f %%" \
                $node [tcl::mathfunc::min {*}$areas] [tcl::mathfunc::max {*}$areas] \
                [tcl::mathfunc::min {*}$perimeters] [tcl::mathfunc::max {*}$perimeters]]
        }
    }
    set lines [list "# make wiring wrote this table (tclsh sizer/wiring.tcl fit) from [join $sizes_paths { }]" \
        "# kit $kitname" "# features $features" "# columns $columns" \
        "# point VARIANT NODE measured_fF fitted_fF" {*}$report {*}$rows_out "# end [llength $nodes] rows"]
    file mkdir $folder
    set path [file join $folder $kitname.tsv]
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    # The new table must read back before it replaces the old one
    load $path.new
    file rename -force $path.new $path
    return [join [concat $lines $junction_report] \n]
}

# ------------------------------------------------------------------------------------------------ TABLE

# Table of a kit
proc wiring::table {kitname} {
    variable folder
    variable tables
    set path [file join $folder $kitname.tsv]
    # A table read before skips the kit check, which costs most of a lookup
    if {[file exists $path] && [dict exists $tables [list $path [file mtime $path] [file size $path]]]} {
        return [dict get $tables [list $path [file mtime $path] [file size $path]]]
    }
    sizes::kit $kitname
    if {![file exists $path]} {
        error "kit $kitname has no wiring table $path (make wiring writes it)"
    }
    return [load $path]
}

# Reads a table into a dict: kit, and coefficients, which maps each node to its constant and feature coefficients in fF
proc wiring::load {path} {
    variable tables
    variable nodes
    variable features
    variable columns
    if {![file readable $path]} {
        error "wiring table $path: not found"
    }
    set key [list $path [file mtime $path] [file size $path]]
    if {[dict exists $tables $key]} {
        return [dict get $tables $key]
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![regexp {^# make wiring wrote this table} [lindex $lines 0]]} {
        error "wiring table $path: the first line does not say that make wiring wrote it"
    }
    if {[lindex $lines end] ne "# end [llength $nodes] rows"} {
        error "wiring table $path: no end line of [llength $nodes] rows, the table is cut"
    }
    set header [dict create]
    set coefficients [dict create]
    foreach line [lrange $lines 1 end-1] {
        if {[regexp {^# (kit|features|columns) (.+)$} $line -> name value]} {
            dict set header $name $value
            continue
        }
        if {[string index $line 0] eq "#"} continue
        set values [split $line \t]
        set node [lindex $values 0]
        if {$node ni $nodes || [llength $values] != [llength $columns] || [dict exists $coefficients $node]} {
            error "wiring table $path: can't read the row '$line'"
        }
        foreach value [lrange $values 1 end-1] {
            if {![string is double -strict $value] || $value < 0} {
                error "wiring table $path: coefficient '$value' of $node is not a number of zero or above"
            }
        }
        if {![string is double -strict [lindex $values end]]} {
            error "wiring table $path: worst residual '[lindex $values end]' of $node is not a number"
        }
        dict set coefficients $node [lrange $values 1 [llength $features]+1]
    }
    if {![dict exists $header features] || [dict get $header features] ne $features} {
        error "wiring table $path: features [expr {[dict exists $header features] ? [dict get $header features] : "missing"}], expected $features"
    }
    if {![dict exists $header columns] || [dict get $header columns] ne $columns} {
        error "wiring table $path: columns are not $columns"
    }
    if {![dict exists $header kit]} {
        error "wiring table $path: no kit in the header"
    }
    foreach node $nodes {
        if {![dict exists $coefficients $node]} {
            error "wiring table $path: no row for $node"
        }
    }
    set table [dict create kit [dict get $header kit] coefficients $coefficients]
    dict set tables $key $table
    return $table
}

# Wiring capacitance of a node in farads, from the kit's table and the sizes (a dict of sizes::read)
proc wiring::capacitance {kitname sizes node} {
    variable nodes
    variable features
    if {$node ni $nodes} {
        error "node $node is not in the wiring model (nodes: $nodes)"
    }
    set table [table $kitname]
    if {[dict get $table kit] ne $kitname} {
        error "the wiring table of $kitname is written for kit [dict get $table kit]"
    }
    if {[dict exists $sizes kit name] && [dict get $sizes kit name] ne $kitname} {
        error "the sizes are for kit [dict get $sizes kit name], not $kitname"
    }
    set x [features $sizes $node]
    set coefficients [dict get $table coefficients $node]
    set total [lindex $coefficients 0]
    foreach feature $features c [lrange $coefficients 1 end] {
        set total [expr {$total + $c * [dict get $x $feature]}]
    }
    return [expr {1e-15 * $total}]
}

# ------------------------------------------------------------------------------------------------ MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {$command eq "measure" && [llength $argv] == 3} {
        set failed [catch {wiring::measure [lindex $argv 1] [lindex $argv 2]} message]
    } elseif {$command eq "fit" && [llength $argv] >= 4} {
        set failed [catch {wiring::fit [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]
    } else {
        puts stderr "usage: wiring.tcl measure SIZES FOLDER | fit KIT RUN_FOLDER SIZES ..."
        exit 2
    }
    if {$failed} {
        puts stderr "wiring.tcl: $message"
        exit 1
    }
    puts $message
}
