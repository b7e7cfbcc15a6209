# Integration phase: the input-pair drains fall by the latch NMOS VT, from the tail voltage that idle leaves

source [file join [file dirname [file normalize [info script]]] boost.tcl]

namespace eval integration {
    # Steps of the tail node's fall; a count, not a time
    variable steps 20000
    # Clock edge of the decision bench, 0 to VDD, in s
    variable edge 50e-12
}

# IDLE
# With CLK low the tail node charges through the input devices until their current meets the off tail's
# leakage. The boost devices, whose gates sit at 0 below the tail node, are left out.
proc integration::idle_tail {sizes corner vcm} {
    set table [nodes::table [dict get $sizes kit name] [dict get $sizes devices input model] $corner]
    set top [lindex [dict get $table vsb] end]
    set high [expr {min($vcm, $top)}]
    # The inputs may leak more than the off tail even at VGS 0, as on SG13G2 at ss_hot. The table has no negative
    # VGS, so the tail is then taken at the common mode, a little below where idle leaves it.
    if {$high == $vcm && [gap $sizes $corner $vcm $high] > 0} {
        return $vcm
    }
    if {[gap $sizes $corner $vcm $high] > 0} {
        error [format "idle tail voltage at VCM %.3g V lies above %.3g V, the top of the input table's VSB range" $vcm $top]
    }
    set low 0.0
    for {set step 0} {$step < 40} {incr step} {
        set v [expr {($low + $high) / 2}]
        if {[gap $sizes $corner $vcm $v] > 0} {
            set low $v
        } else {
            set high $v
        }
    }
    return [expr {($low + $high) / 2}]
}

# Current into the idle tail node less the current out of it, at tail voltage v
proc integration::gap {sizes corner vcm v} {
    set vdd [nodes::vdd $sizes $corner]
    set input [nodes::current $sizes $corner input [expr {$vcm - $v}] [expr {$vdd - $v}] $v]
    return [expr {2 * $input - [nodes::current $sizes $corner tail 0 $v 0]}]
}

# Voltages of every net while the drains fall
proc integration::voltages {sizes corner vcm tail drain} {
    set vdd [nodes::vdd $sizes $corner]
    return [dict create VDD $vdd VSS 0.0 CLK $vdd INP $vcm INN $vcm TAIL $tail DP $drain DN $drain \
        LP $vdd LN $vdd OUTP 0.0 OUTN 0.0]
}

# SOLVE
# CLK rises from VDD/2 at time 0 to VDD at half the bench's edge. Its coupling into the tail and drain nodes
# and the current of the reset PMOS while they turn off are left out. The drains are held at the mid of
# their fall for the currents and capacitances.
# Start is the tail voltage at the edge, by default the one that idle leaves.
proc integration::solve {sizes corner vcm {wiring 1} {start ""}} {
    variable steps
    variable edge
    set vdd [nodes::vdd $sizes $corner]
    set share [boost::share $sizes $corner $vcm]
    set tail [dict get $share tail_v]
    set drain [dict get $share drain_v]
    set vt [nodes::threshold $sizes $corner latch_n]
    set idle [idle_tail $sizes $corner $vcm]
    if {$start eq ""} {
        set start $idle
    }
    set top [expr {min($vcm, [lindex [dict get [nodes::table [dict get $sizes kit name] [dict get $sizes devices input model] $corner] vsb] end])}]
    if {![string is double -strict $start] || $start < 0 || $start > $top} {
        error "tail voltage $start at the edge is not between 0 and $top V, the common mode or the top of the input table's VSB range"
    }
    set drain_capacitance [dict get [nodes::capacitance $sizes $corner DP [voltages $sizes $corner $vcm $tail $drain] $wiring] total]
    set tail_capacitance [dict get [nodes::capacitance $sizes $corner TAIL \
        [voltages $sizes $corner $vcm [expr {($start + $tail) / 2}] $drain] $wiring] total]
    set current [expr {[dict get $share input_current] + [dict get $share boost_current]}]
    set charge [expr {$drain_capacitance * $vt}]

    # TAIL FALL
    # The tail switch pulls the node from its start voltage to the integration voltage while CLK rises and the
    # drains already discharge. Each step is at most a fifth of the node's local time constant.
    # Idle may leave the tail above the drains' mid-fall voltage, as on SG13G2 at ss_cold and 0.85 VDD. The drains
    # have not fallen that far while the tail is that high, so they are taken the table's least VDS above it.
    set least_vds [lindex [dict get [nodes::table [dict get $sizes kit name] [dict get $sizes devices input model] $corner] vds] 0]
    set v $start
    set time 0.0
    set drained 0.0
    set integral 0.0
    set step 0
    while {$drained < $charge} {
        set clock [expr {$edge > 0 ? min($vdd, $vdd / 2 + $vdd * $time / $edge) : $vdd}]
        if {$clock >= $vdd && abs($v - $tail) < 1e-4} {
            break
        }
        if {[incr step] > $steps} {
            error "tail node at VCM $vcm V did not settle in $steps steps"
        }
        set now [expr {max($drain, $v + $least_vds + 1e-3)}]
        set net [fall $sizes $corner $vcm $v $now $clock]
        set other [expr {$v >= 1e-3 ? $v - 1e-3 : $v + 1e-3}]
        set conductance [expr {max(($net - [fall $sizes $corner $vcm $other $now $clock]) / ($v - $other), 1e-9)}]
        set interval [expr {0.2 * $tail_capacitance / $conductance}]
        if {$edge > 0} {
            set interval [expr {min($interval, $edge / 100)}]
        }
        lassign [boost::side $sizes $corner $vcm $v $now $clock] input boost
        set gm [nodes::gm $sizes $corner input [expr {$vcm - $v}] [expr {$now - $v}] $v]
        if {$input + $boost > 0 && $drained + ($input + $boost) * $interval > $charge} {
            set interval [expr {($charge - $drained) / ($input + $boost)}]
        }
        set drained [expr {$drained + ($input + $boost) * $interval}]
        set integral [expr {$integral + $gm * $interval}]
        set time [expr {$time + $interval}]
        set v [expr {max(0.0, $v - $net * $interval / $tail_capacitance)}]
    }
    set settle $time
    # The rest of the fall at the integration current
    if {$drained < $charge} {
        set rest [expr {($charge - $drained) / $current}]
        set time [expr {$time + $rest}]
        set integral [expr {$integral + [dict get $share gm_input] * $rest}]
    }
    return [dict create idle_tail_v $idle tail_v $tail drain_capacitance $drain_capacitance \
        tail_capacitance $tail_capacitance current $current time $time gain [expr {$integral / $drain_capacitance}] \
        vt $vt settle_time $settle]
}

# Current out of the tail node less the current into it, CLK at clock
proc integration::fall {sizes corner vcm v drain clock} {
    return [expr {[nodes::current $sizes $corner tail $clock $v 0] - 2 * [tcl::mathop::+ {*}[boost::side $sizes $corner $vcm $v $drain $clock]]}]
}
