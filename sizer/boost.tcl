# Share of the boost devices in the integration current, and the tail voltage that the currents set

source [file join [file dirname [file normalize [info script]]] nodes.tcl]

namespace eval boost {
    # Least share of the side current that the input devices must carry to count as on, unless the kit gives its own
    variable least_input_share 0.01
}

# Drain voltage of the input pair during integration, at the mid of its fall by the latch NMOS VT
proc boost::drain_voltage {sizes corner} {
    set vdd [nodes::vdd $sizes $corner]
    return [expr {$vdd - [nodes::threshold $sizes $corner latch_n] / 2}]
}

# Input and boost currents of one side, in A, with the tail node at v, the drains at drain and CLK at clock
# (VDD by default). A boost device whose gate is not above the tail node is taken as off.
proc boost::side {sizes corner vcm v drain {clock ""}} {
    if {$clock eq ""} {
        set clock [nodes::vdd $sizes $corner]
    }
    set input [nodes::current $sizes $corner input [expr {$vcm - $v}] [expr {$drain - $v}] $v]
    set boost 0.0
    if {$clock > $v} {
        set boost [nodes::current $sizes $corner boost [expr {$clock - $v}] [expr {$drain - $v}] $v]
    }
    return [list $input $boost]
}

# SHARE
# Tail voltage in integration, where the tail switch with CLK at VDD carries the input and boost current of
# both sides, and the currents and gm of one side there
proc boost::share {sizes corner vcm} {
    variable least_input_share
    set least [expr {[dict exists $sizes kit least_input_share] ? [dict get $sizes kit least_input_share] : $least_input_share}]
    set vdd [nodes::vdd $sizes $corner]
    if {![string is double -strict $vcm] || $vcm <= 0 || $vcm > $vdd} {
        error "common mode $vcm is not a voltage between 0 and VDD $vdd V"
    }
    set drain [drain_voltage $sizes $corner]
    set table [nodes::table [dict get $sizes kit name] [dict get $sizes devices input model] $corner]
    set high [expr {min($vcm, [lindex [dict get $table vsb] end], $drain - [lindex [dict get $table vds] 0])}]

    # BISECTION
    # The tail current rises with the tail voltage and the side currents fall, so their gap has one root
    set low 0.0
    set gap [expr {[nodes::current $sizes $corner tail $vdd $high 0] - 2 * [tcl::mathop::+ {*}[side $sizes $corner $vcm $high $drain]]}]
    if {$gap < 0} {
        error "tail voltage at VCM $vcm V lies above [format %.3g $high] V, the top of the input table's VSB range, the common mode or the drains"
    }
    for {set step 0} {$step < 40} {incr step} {
        set v [expr {($low + $high) / 2}]
        set gap [expr {[nodes::current $sizes $corner tail $vdd $v 0] - 2 * [tcl::mathop::+ {*}[side $sizes $corner $vcm $v $drain]]}]
        if {$gap < 0} {
            set low $v
        } else {
            set high $v
        }
    }
    set v [expr {($low + $high) / 2}]
    lassign [side $sizes $corner $vcm $v $drain] input boost
    set share [expr {$boost / ($input + $boost)}]
    if {1.0 - $share < $least} {
        error [format "input devices are off at VCM %.3g V: VGS %.3g V, and they carry %.2g %% of the side current" \
            $vcm [expr {$vcm - $v}] [expr {100 * (1.0 - $share)}]]
    }
    set gm_input [nodes::gm $sizes $corner input [expr {$vcm - $v}] [expr {$drain - $v}] $v]
    set gm_boost [nodes::gm $sizes $corner boost [expr {$vdd - $v}] [expr {$drain - $v}] $v]
    return [dict create tail_v $v input_current $input boost_current $boost share $share \
        gm_input $gm_input gm_boost $gm_boost drain_v $drain]
}
