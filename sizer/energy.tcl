# Energy from VDD per comparison, each capacitor counted by the change of voltage across it and the path that feeds it

source [file join [file dirname [file normalize [info script]]] regeneration.tcl]

namespace eval energy {
    # Clock period of the energy bench, in s
    variable period 4e-9
    # Paths of VDD's charge: the devices that VDD feeds, the bulk of the PMOS, and the wiring to VDD
    variable paths {RESETLP RESETLN RESETDP RESETDN LATCHPP LATCHPN INVPP INVPN bulk wiring}
    # Groups of nets whose wiring the split sets to zero, in the model and in the measured split. A touch group
    # takes every capacitor with an end on one of its nets, a between group only those that join two of its nets.
    variable groups {
        latch          {touch LP LN}
        clock          {touch CLK}
        output         {touch OUTP OUTN}
        drain          {touch DP DN}
        tail           {touch TAIL}
        input          {touch INP INN}
        drain_coupling {between DP DN}
    }
    # Phases of one comparison: the states they join, where the capacitors are read, and the paths that feed each
    # net while it moves, with their shares. The clock edges take 50 ps, less than the devices need to move charge,
    # so the nets keep most of what CLK couples onto them. While CLK rises the reset PMOS give back what they can
    # before they turn off ("held_LP" and so on), and the fall takes the rest away through the tail. After the
    # falling edge the reset PMOS restore what it pushed below 0, so that edge is fed as the reset is, with the
    # devices read off, as they are for most of the charge that it couples. In the fall every switched net goes
    # down through the tail, and in regeneration LATCHPN lifts LN back and INVPP lifts OUTP.
    variable phases {
        rising_edge  reset             reset_clock_high  middle {LP {RESETLP held_LP} DP {RESETDP held_DP} DN {RESETDN held_DN} LN {RESETLN held_LN}}
        fall         reset_clock_high  balanced          middle {}
        regeneration balanced          decided           middle {LN {LATCHPN 1} OUTP {INVPP 1}}
        falling_edge decided           decided_clock_low end    restore
        reset        decided_clock_low reset             middle restore
    }
    # Paths of the reset. LATCHNP, its gate on LN, joins LP to DP, so RESETLP and RESETDP lift both in the share of
    # their currents, and with them the half of the tail node below DP. RESETDN lifts DN and the other half.
    # RESETLN and LATCHPN, whose gate is LP, hold LN. Each share is read where the phase reads its capacitors.
    variable restore {
        LP   {RESETLP reset_latch RESETDP reset_drain}
        DP   {RESETLP reset_latch RESETDP reset_drain}
        TAIL {RESETLP half_latch RESETDP half_drain RESETDN 0.5}
        DN   {RESETDN 1}
        LN   {RESETLN hold_reset LATCHPN hold_latch}
    }
}

# TAIL IN RESET
# With CLK low the input devices charge the tail node from 0 for half a period, from the drains at VDD.
# Time is summed over 1 mV steps of the tail voltage.
proc energy::tail_rise {sizes corner vcm capacitance} {
    variable period
    set vdd [nodes::vdd $sizes $corner]
    set table [nodes::table [dict get $sizes kit name] [dict get $sizes devices input model] $corner]
    set top [expr {min($vcm, [lindex [dict get $table vsb] end])}]
    set time 0.0
    set v 0.0
    set step 1e-3
    while {$time < $period / 2} {
        if {$v + $step > $top} {
            error [format "tail node in reset at VCM %.3g V rises above %.3g V, the top of the input table's VSB range or the common mode" $vcm $top]
        }
        set middle [expr {$v + $step / 2}]
        set current [expr {2 * [nodes::current $sizes $corner input [expr {$vcm - $middle}] [expr {$vdd - $middle}] $middle]}]
        set time [expr {$time + $capacitance * $step / $current}]
        set v [expr {$v + $step}]
    }
    return $v
}

# WIRING
# Wiring capacitors as {net partner farads}, from the kit's table or none
proc energy::couplings {sizes wiring} {
    if {$wiring ni {0 1}} {
        error "wiring $wiring is not 0 or 1"
    }
    if {!$wiring} {
        return {}
    }
    return [wiring::couplings [dict get $sizes kit name] $sizes]
}

# Each node's wiring in F, a coupling on both of its nets, as nodes::capacitance takes it
proc energy::totals {couplings} {
    set totals [dict create]
    foreach node $nodes::nets {
        dict set totals $node 0.0
    }
    foreach coupling $couplings {
        lassign $coupling net partner farads
        foreach end [list $net $partner] {
            if {[dict exists $totals $end]} {
                dict set totals $end [expr {[dict get $totals $end] + $farads}]
            }
        }
    }
    return $totals
}

# Whether a capacitor between nets a and b belongs to a group
proc energy::in_group {group a b} {
    variable groups
    if {![dict exists $groups $group]} {
        error "no wiring group $group; groups are [dict keys $groups]"
    }
    set nets [lassign [dict get $groups $group] rule]
    if {$rule eq "touch"} {
        return [expr {$a in $nets || $b in $nets}]
    }
    return [expr {$a ne $b && $a in $nets && $b in $nets}]
}

# The couplings left once a group's wiring is at zero
proc energy::without {couplings group} {
    variable groups
    if {![dict exists $groups $group]} {
        error "no wiring group $group; groups are [dict keys $groups]"
    }
    set kept {}
    foreach coupling $couplings {
        lassign $coupling net partner
        if {![in_group $group $net $partner]} {
            lappend kept $coupling
        }
    }
    return $kept
}

# STATES
# Voltages of every net at VCM = VDD/2, as the energy bench runs: reset with the tail risen, the balanced point
# of the latch, and decided with OUTP high
proc energy::states {sizes corner totals} {
    set vdd [nodes::vdd $sizes $corner]
    set vcm [expr {$vdd / 2}]
    set point [regeneration::balanced $sizes $corner $vcm]
    set latch [dict get $point latch_v]
    set decided [dict create VDD $vdd VSS 0.0 CLK $vdd INP $vcm INN $vcm TAIL 0.0 DP 0.0 DN 0.0 \
        LP 0.0 LN $vdd OUTP $vdd OUTN 0.0]
    # The tail node's capacitance is read at 0 for the rise and then at the mid of the rise
    set rising [dict merge $decided [dict create CLK 0.0 DP $vdd DN $vdd LP $vdd OUTP 0.0]]
    set capacitance [dict get [nodes::capacitance $sizes $corner TAIL $rising $totals] total]
    set tail [tail_rise $sizes $corner $vcm $capacitance]
    dict set rising TAIL [expr {$tail / 2}]
    set capacitance [dict get [nodes::capacitance $sizes $corner TAIL $rising $totals] total]
    set tail [tail_rise $sizes $corner $vcm $capacitance]
    set reset [dict merge $rising [dict create TAIL $tail]]
    set balanced [regeneration::voltages $sizes $corner $vcm [dict get $point tail_v] [dict get $point drain_v] $latch 0.0]
    return [dict create reset $reset reset_clock_high [dict merge $reset [dict create CLK $vdd]] balanced $balanced \
        decided $decided decided_clock_low [dict merge $decided [dict create CLK 0.0]] point $point]
}

# Shares of the paths that feed a node, read at the given voltages, where the reset PMOS have CLK on their gates
# and LATCHPN has LP. Paths that reset a node together share by their currents at 50 mV. While CLK rises over the
# bench's edge, a reset PMOS gives back the charge that CLK couples onto its node until it turns off, as far as
# its conductance against the node's capacitance allows: over the time t that it conducts, with the time
# constant tau of the node, it takes the share (1 - (1 - exp(-t/tau)) / (t/tau)) of that part of the edge.
proc energy::shares {sizes corner voltages totals} {
    set vdd [nodes::vdd $sizes $corner]
    foreach {name gate} {reset_latch CLK reset_drain CLK latch_p LP} {
        set current($name) [nodes::current $sizes $corner $name [expr {$vdd - [dict get $voltages $gate]}] 0.05 0]
    }
    foreach {first second} {reset_latch reset_drain reset_latch latch_p} {
        if {$current($first) + $current($second) <= 0} {
            error "$first and $second conduct nothing at $corner while they reset a node"
        }
    }
    set latch [expr {$current(reset_latch) / ($current(reset_latch) + $current(reset_drain))}]
    set hold [expr {$current(reset_latch) / ($current(reset_latch) + $current(latch_p))}]
    set shares [dict create reset_latch $latch reset_drain [expr {1 - $latch}] half_latch [expr {$latch / 2}] \
        half_drain [expr {(1 - $latch) / 2}] hold_reset $hold hold_latch [expr {1 - $hold}]]

    # HELD IN THE RISING EDGE
    # Conductance read at the mid of the gate's swing while the device is on
    foreach {node name} {LP reset_latch LN reset_latch DP reset_drain DN reset_drain} {
        set threshold [nodes::column $sizes $corner $name vt [expr {$vdd / 2}] [expr {$vdd / 2}] 0]
        set on [expr {max(0.0, 1 - $threshold / $vdd)}]
        set conductance [expr {[nodes::current $sizes $corner $name [expr {($vdd + $threshold) / 2}] 0.05 0] / 0.05}]
        set capacitance [dict get [nodes::capacitance $sizes $corner $node $voltages $totals] total]
        set ratio [expr {$on * $integration::edge * $conductance / $capacitance}]
        dict set shares held_$node [expr {$ratio > 0 ? $on * (1 - (1 - exp(-$ratio)) / $ratio) : 0.0}]
    }
    return $shares
}

# CAPACITORS
# Every capacitor of the cell at one state, as {net net farads path}, where path names what feeds the end on
# VDD: the device whose source is there, bulk for a PMOS junction or gate to its well, wiring for the wiring.
# A device's gate capacitance is split into gate to drain, gate to source and the rest to bulk, and its drain
# and source capacitances less their gate shares go to bulk.
proc energy::capacitors {sizes corner voltages couplings} {
    set capacitors {}
    dict for {instance row} [nodes::instances] {
        lassign $row name nets
        lassign $nets drain gate source bulk
        set terminals [nodes::terminals $sizes $corner $instance $voltages]
        set gate_drain [dict get $terminals gate_drain]
        set gate_source [dict get $terminals gate_source]
        # The second net of each is the one that can lie on VDD, and its terminal names the path
        foreach {a b terminal farads} [list \
            $gate $drain $instance $gate_drain \
            $gate $source $instance $gate_source \
            $gate $bulk bulk [expr {max(0.0, [dict get $terminals gate] - $gate_drain - $gate_source)}] \
            $drain $bulk bulk [expr {max(0.0, [dict get $terminals drain] - $gate_drain)}] \
            $source $bulk bulk [expr {max(0.0, [dict get $terminals source] - $gate_source)}]] {
            if {$a eq $b} continue
            if {$a eq "VDD"} {
                error "$instance has its [expr {$a eq $drain ? "drain" : "gate"}] on VDD, which the energy model does not place"
            }
            lappend capacitors [list $a $b $farads [expr {$b eq "VDD" ? $terminal : ""}]]
        }
    }
    foreach output {OUTP OUTN} {
        lappend capacitors [list $output VSS $nodes::load ""]
    }
    foreach coupling $couplings {
        lassign $coupling net partner farads
        lappend capacitors [list $net $partner $farads wiring]
    }
    return $capacitors
}

# CHARGE
# Charge that VDD delivers along each path over the phases, in C
proc energy::charges {sizes corner states couplings totals} {
    variable paths
    variable phases
    set charges [dict create]
    foreach path $paths {
        dict set charges $path 0.0
    }
    variable restore
    foreach {phase from to read feeders} $phases {
        set start [dict get $states $from]
        set end [dict get $states $to]
        set at [expr {$read eq "end" ? $end : [dict map {net v} $start {expr {($v + [dict get $end $net]) / 2}}]}]
        if {$feeders eq "restore"} {
            set feeders $restore
        }
        set shares [shares $sizes $corner $at $totals]
        set feeders [dict map {net fed} $feeders {
            dict map {path share} $fed {expr {[dict exists $shares $share] ? [dict get $shares $share] : $share}}
        }]
        dict for {path charge} [moved [capacitors $sizes $corner $at $couplings] $start $end $feeders] {
            if {![dict exists $charges $path]} {
                error "phase $phase feeds a net through $path, which is not a path of VDD"
            }
            dict set charges $path [expr {[dict get $charges $path] + $charge}]
        }
    }
    return $charges
}

# Charge along each path while the nets move from start to end. An end of a capacitor on a net that a path
# feeds takes C times the change of voltage across the capacitor, times the path's share of the move, so a
# coupling between nets that move together costs nothing and one between nets that move apart counts twice.
# The end on VDD goes to the capacitor's own path.
proc energy::moved {capacitors start end feeders} {
    set charges [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b farads path
        foreach net [list $a $b] {
            if {![dict exists $start $net] || ![dict exists $end $net]} {
                error "no voltage of net $net for the capacitor [list $capacitor]"
            }
        }
        set charge [expr {$farads * (([dict get $end $a] - [dict get $start $a]) - ([dict get $end $b] - [dict get $start $b]))}]
        foreach net [list $a $b] plate [list $charge [expr {-$charge}]] {
            if {$net eq "VDD"} {
                set fed [list $path 1.0]
            } elseif {[dict exists $feeders $net]} {
                set fed [dict get $feeders $net]
            } else {
                continue
            }
            dict for {each part} $fed {
                dict set charges $each [expr {([dict exists $charges $each] ? [dict get $charges $each] : 0.0) + $plate * $part}]
            }
        }
    }
    return $charges
}

# CROWBAR
# Current from VDD to VSS through devices that conduct at once, in C per comparison, over the regeneration of
# the bench's input. The latch PMOS of the falling node carries the balanced current to VSS. The one of the
# rising node charges its own node with part of its current, which the capacitors count, so it carries the
# kit's calibrated share of that current. Each inverter carries the current where its NMOS and its PMOS meet
# with both gates at the balanced point, from when the latch nodes pass the PMOS threshold on their way down.
proc energy::crowbar {sizes corner states totals input} {
    set vdd [nodes::vdd $sizes $corner]
    set calibration [calibration $sizes]
    set point [dict get $states point]
    set latch [dict get $point latch_v]
    set regeneration [regeneration::solve $sizes $corner [expr {$vdd / 2}] $totals $input]
    set time [dict get $regeneration time]
    set output [regeneration::bisect v {
        expr {[nodes::current $sizes $corner inverter_n $latch $v 0]
            - [nodes::current $sizes $corner inverter_p [expr {$vdd - $latch}] [expr {$vdd - $v}] 0]}
    } 0.0 $vdd "the inverter NMOS takes its PMOS current"]
    set inverter [nodes::current $sizes $corner inverter_n $latch $output 0]

    # Fall of the latch and drain nodes from the inverter threshold to the balanced point
    set on [expr {$vdd - [nodes::column $sizes $corner inverter_p vt [expr {$vdd / 2}] [expr {$vdd / 2}] 0]}]
    set balanced [dict get $states balanced]
    set capacitance [expr {[dict get [nodes::capacitance $sizes $corner LP $balanced $totals] total]
        + [dict get [nodes::capacitance $sizes $corner DP $balanced $totals] total]}]
    set fall [expr {max(0.0, $on - $latch) * $capacitance / [dict get $regeneration integration current]}]

    set balanced_current [dict get $point current]
    return [dict create LATCHPP [expr {$balanced_current * $time}] \
        LATCHPN [expr {[dict get $calibration latch_rising] * $balanced_current * $time}] \
        INVPP [expr {$inverter * ($fall + $time)}] INVPN [expr {$inverter * ($fall + $time)}]]
}

# Crowbar calibration of the kit
proc energy::calibration {sizes} {
    set kit [dict get $sizes kit]
    if {![dict exists $kit energy_crowbar latch_rising]} {
        error "kit [dict get $kit name] has no energy_crowbar calibration with latch_rising"
    }
    set calibration [dict get $kit energy_crowbar]
    set share [dict get $calibration latch_rising]
    if {![string is double -strict $share] || $share < 0 || $share > 1} {
        error "kit [dict get $kit name]: energy_crowbar latch_rising $share is not a share from 0 to 1"
    }
    return $calibration
}

# PREDICT
# Energy of one comparison with its paths in fJ, wiring from the kit's table (1) or none (0)
proc energy::predict {sizes corner {wiring 1} {input ""}} {
    return [from_couplings $sizes $corner [couplings $sizes $wiring] $input]
}

proc energy::from_couplings {sizes corner couplings {input ""}} {
    variable paths
    set vdd [nodes::vdd $sizes $corner]
    set totals [totals $couplings]
    set states [states $sizes $corner $totals]
    set charges [charges $sizes $corner $states $couplings $totals]
    set crowbar [crowbar $sizes $corner $states $totals $input]
    set fj [dict map {path charge} $charges {expr {1e15 * $vdd * $charge}}]
    dict for {path charge} $crowbar {
        dict set fj $path [expr {[dict get $fj $path] + 1e15 * $vdd * $charge}]
    }
    return [dict create energy_fj [tcl::mathop::+ {*}[dict values $fj]] paths $fj \
        crowbar_fj [expr {1e15 * $vdd * [tcl::mathop::+ {*}[dict values $crowbar]]}] \
        tail_reset_v [dict get $states reset TAIL] latch_v [dict get $states point latch_v]]
}

# SPLIT
# Paths, and with the wiring each group's share: the energy less the energy with that group's wiring at zero.
# The input in V is the bench's difference, by default that of the decision bench.
proc energy::split {sizes corner wiring {input ""}} {
    variable groups
    set couplings [couplings $sizes $wiring]
    set whole [from_couplings $sizes $corner $couplings $input]
    set result [dict create energy_fj [dict get $whole energy_fj] paths [dict get $whole paths]]
    if {$wiring} {
        set shares [dict create]
        foreach group [dict keys $groups] {
            set less [from_couplings $sizes $corner [without $couplings $group] $input]
            dict set shares $group [expr {[dict get $whole energy_fj] - [dict get $less energy_fj]}]
        }
        dict set result groups $shares
    }
    return $result
}
