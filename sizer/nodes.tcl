# Device capacitance of each node of the comparator, from the gm/ID tables and the sizes

set nodes_here [file dirname [file normalize [info script]]]
source [file join $nodes_here .. gmid table.tcl]
source [file join $nodes_here .. benches run.tcl]
source [file join $nodes_here .. emit netlist.tcl]
source [file join $nodes_here wiring.tcl]

namespace eval nodes {
    variable folder [file join $sizes::root build gmid]
    variable tables [dict create]
    variable corners [dict create]
    variable lookups [dict create]
    # Load on each output in the decision and energy benches, in F
    variable load 20e-15
    variable nets {TAIL DP DN LP LN OUTP OUTN CLK}
}

# TABLES
# gmid::load reads a whole file, so each table is read once for each folder, kit, device and corner
proc nodes::table {kitname device corner} {
    variable folder
    variable tables
    set key [list $folder $kitname $device $corner]
    if {![dict exists $tables $key]} {
        gmid::kit $kitname $device
        dict set tables $key [gmid::load [file join $folder $kitname $device.$corner.tsv]]
    }
    return [dict get $tables $key]
}

proc nodes::forget {} {
    variable tables
    variable corners
    variable lookups
    set tables [dict create]
    set corners [dict create]
    set lookups [dict create]
}

# Process, supply and temperature of a corner of the kit's locked limits
proc nodes::corner {sizes corner} {
    variable corners
    set kitname [dict get $sizes kit name]
    if {![dict exists $corners $kitname]} {
        sizes::kit $kitname
        dict set corners $kitname [bench::corners [file join $sizes::root signoff $kitname.limits.toml]]
    }
    if {![dict exists $corners $kitname $corner]} {
        error "corner $corner is not in signoff/$kitname.limits.toml"
    }
    return [dict get $corners $kitname $corner]
}

proc nodes::vdd {sizes corner} {
    return [dict get [corner $sizes $corner] vdd]
}

# DEVICES
# Model, type and total width in um of one row of the sizes, all units together
proc nodes::device {sizes name} {
    if {![dict exists $sizes devices $name]} {
        error "sizes have no device $name"
    }
    set device [dict get $sizes devices $name]
    set model [dict get $device model]
    set fingers [dict get $device fingers]
    dict set device type [dict get $sizes kit models $model type]
    dict set device width [expr {[dict get $device units] * $fingers * [dict get $device w]}]
    # Junction per width against the table's two fingers, which have one drain and two sources; the perimeter
    # is taken to scale as the area does
    dict set device drain_share [expr {2.0 * (($fingers + 1) / 2) / $fingers}]
    dict set device source_share [expr {2.0 * ($fingers / 2 + 1) / $fingers}]
    return $device
}

# Column of a device's table at its bias; VGS, VDS and VSB are magnitudes
# The engine asks for one bias many times over, so each lookup is kept until nodes::forget.
proc nodes::column {sizes corner name column vgs vds vsb} {
    variable lookups
    variable folder
    set device [device $sizes $name]
    set key [list $folder [dict get $sizes kit name] [dict get $device model] $corner $column [dict get $device l] $vgs $vds $vsb]
    if {[dict exists $lookups $key]} {
        return [dict get $lookups $key]
    }
    set table [table [dict get $sizes kit name] [dict get $device model] $corner]
    if {[catch {gmid::lookup $table $column [dict get $device l] $vds $vsb vgs $vgs} value]} {
        error "$name ([dict get $device model], $corner): $value"
    }
    dict set lookups $key $value
    return $value
}

# Drain current in A. Below the grid's lowest VDS the device is in deep triode, so the current is taken
# in proportion to VDS from that lowest point. The table's current per width serves every finger width and
# count, though SKY130's VT shifts with the width (doc/gmid.md).
proc nodes::current {sizes corner name vgs vds vsb} {
    set device [device $sizes $name]
    set lowest [lindex [dict get [table [dict get $sizes kit name] [dict get $device model] $corner] vds] 0]
    if {[string is double -strict $vds] && $vds >= 0 && $vds < $lowest} {
        return [expr {[current $sizes $corner $name $vgs $lowest $vsb] * $vds / $lowest}]
    }
    return [expr {1e-6 * [dict get $device width] * [column $sizes $corner $name id_w $vgs $vds $vsb]}]
}

proc nodes::gm {sizes corner name vgs vds vsb} {
    return [conductance $sizes $corner $name gm_id $vgs $vds $vsb]
}

proc nodes::gds {sizes corner name vgs vds vsb} {
    return [conductance $sizes $corner $name gds_id $vgs $vds $vsb]
}

# The current times gm/ID or gds/ID, which are read at the grid's lowest VDS below it
proc nodes::conductance {sizes corner name column vgs vds vsb} {
    set device [device $sizes $name]
    set lowest [lindex [dict get [table [dict get $sizes kit name] [dict get $device model] $corner] vds] 0]
    set read [expr {[string is double -strict $vds] && $vds >= 0 && $vds < $lowest ? $lowest : $vds}]
    return [expr {[current $sizes $corner $name $vgs $vds $vsb] * [column $sizes $corner $name $column $vgs $read $vsb]}]
}

# Threshold of a latch device as it turns on, read at VDS = VDD/4 and VSB = 0. The latch NMOS source then
# sits near VDD - VT, above the table's VSB range, so its body effect is left out.
proc nodes::threshold {sizes corner name} {
    set vdd [vdd $sizes $corner]
    return [column $sizes $corner $name vt [expr {$vdd / 2}] [expr {$vdd / 4}] 0]
}

# TERMINALS
# Capacitance in F at each terminal of one instance row, with every other terminal held still.
# Capacitances change slowly with bias, so they are read at the nearest grid point where the bias leaves the
# grid: VGS below 0 at 0, VDS below the grid at its lowest value, VSB above the grid at its top.
proc nodes::terminals {sizes corner instance voltages} {
    set rows [instances]
    if {![dict exists $rows $instance]} {
        error "no instance $instance in the comparator; instances are [dict keys $rows]"
    }
    set row [dict get $rows $instance]
    lassign $row name nets
    set device [device $sizes $name]
    set table [table [dict get $sizes kit name] [dict get $device model] $corner]
    lassign $nets drain gate source bulk
    foreach net [list $drain $gate $source $bulk] {
        if {![dict exists $voltages $net]} {
            error "no voltage given for node $net"
        }
    }
    # A PMOS is read with every voltage negated, and drain and source swap when the drain is the lower
    set sign [expr {[dict get $device type] eq "p" ? -1.0 : 1.0}]
    set vd [expr {$sign * [dict get $voltages $drain]}]
    set vg [expr {$sign * [dict get $voltages $gate]}]
    set vs [expr {$sign * [dict get $voltages $source]}]
    set vb [expr {$sign * [dict get $voltages $bulk]}]
    set swapped [expr {$vd < $vs}]
    if {$swapped} {
        lassign [list $vs $vd] vd vs
    }
    set vds_axis [dict get $table vds]
    set vsb_axis [dict get $table vsb]
    set vgs [expr {max(0.0, $vg - $vs)}]
    set vds [expr {max([lindex $vds_axis 0], $vd - $vs)}]
    set vsb [expr {min([lindex $vsb_axis end], max(0.0, $vs - $vb))}]
    set l [dict get $device l]
    set width [dict get $device width]
    foreach column {cgg_w cgd_w cdd_w vt} {
        set $column [gmid::lookup $table $column $l $vds $vsb vgs $vgs]
    }
    # Junction per width: Cdd less Cgd of the off device, at the reverse bias of each junction
    set junction_drain [junction $table $l [expr {$vd - $vb}]]
    set junction_source [junction $table $l [expr {$vs - $vb}]]
    set drain_part [expr {$cdd_w + ([dict get $device drain_share] - 1.0) * $junction_drain}]
    # Gate to source: the gate's share that is not to the drain once a channel forms, and by symmetry the
    # overlap alone, which equals Cgd, while the device is off
    set gate_source [expr {$vgs >= $vt ? $cgg_w - $cgd_w : $cgd_w}]
    set gate_drain $cgd_w
    set source_part [expr {$gate_source + [dict get $device source_share] * $junction_source}]
    if {$swapped} {
        lassign [list $source_part $drain_part] drain_part source_part
        lassign [list $gate_source $gate_drain] gate_drain gate_source
    }
    # Gate to drain and gate to source name the terminals of the instance row
    return [dict create drain [expr {1e-15 * $width * $drain_part}] gate [expr {1e-15 * $width * $cgg_w}] \
        source [expr {1e-15 * $width * $source_part}] gate_drain [expr {1e-15 * $width * $gate_drain}] \
        gate_source [expr {1e-15 * $width * $gate_source}] swapped $swapped]
}

# Junction capacitance per width in fF/um of the table's geometry at a reverse bias, bulk at 0
proc nodes::junction {table l bias} {
    set axis [dict get $table vds]
    set bias [expr {min([lindex $axis end], max([lindex $axis 0], $bias))}]
    return [expr {[gmid::lookup $table cdd_w $l $bias 0 vgs 0] - [gmid::lookup $table cgd_w $l $bias 0 vgs 0]}]
}

# Rows of the boosted cell by instance: device name and nets drain gate source bulk
proc nodes::instances {} {
    set rows [dict create]
    foreach {instance name nets} [netlist::instances boosted] {
        dict set rows $instance [list $name $nets]
    }
    return $rows
}

# NODES
# Capacitance of one node in F: a dict of total, clock (the share to CLK), devices (instance, terminal and
# farads), wiring and load. Voltages name every net of the cell. Wiring 1 takes the kit's wiring table, 0 leaves
# the wiring out, and a dict of node to farads gives each node's wiring, as the energy split sets groups to zero.
proc nodes::capacitance {sizes corner node voltages {wiring 1}} {
    variable load
    variable nets
    if {$node ni $nets} {
        error "no node $node in the comparator; nodes are $nets"
    }
    set total 0.0
    set clock 0.0
    set devices {}
    dict for {instance row} [instances] {
        lassign $row name instance_nets
        lassign $instance_nets drain gate source bulk
        if {$node ni [list $drain $gate $source]} continue
        set terminals [terminals $sizes $corner $instance $voltages]
        foreach terminal {drain gate source} net [list $drain $gate $source] {
            if {$net ne $node} continue
            set farads [dict get $terminals $terminal]
            lappend devices [list $instance $terminal $farads]
            set total [expr {$total + $farads}]
            # Gate to drain faces CLK where the other end is on CLK
            set other [expr {$terminal eq "gate" ? $drain : ($terminal eq "drain" ? $gate : "")}]
            if {$other eq "CLK"} {
                set clock [expr {$clock + [dict get $terminals gate_drain]}]
            }
        }
    }
    set extra [expr {$node in {OUTP OUTN} ? $load : 0.0}]
    set wired 0.0
    if {[llength $wiring] > 1} {
        if {![dict exists $wiring $node]} {
            error "the wiring given has no node $node"
        }
        set wired [dict get $wiring $node]
    } elseif {$wiring ni {0 1}} {
        error "wiring $wiring is not 0, 1 or a dict of node to farads"
    } elseif {$wiring} {
        set wired [wiring::capacitance [dict get $sizes kit name] $sizes $node]
    }
    if {![string is double -strict $wired] || $wired < 0} {
        error "wiring of node $node is '$wired', not a capacitance in F"
    }
    return [dict create total [expr {$total + $extra + $wired}] clock $clock devices $devices wiring $wired load $extra]
}
