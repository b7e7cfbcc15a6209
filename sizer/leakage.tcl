# Idle leakage of the comparator from the VGS = 0 rows of the gm/ID tables

source [file join [file dirname [file normalize [info script]]] integration.tcl]

namespace eval leakage {}

# PREDICT
# With CLK low the reset PMOS hold the drains and latch nodes at VDD and both outputs sit low. Current flows
# through the off tail, whose drain sits at the idle tail voltage, and through the two output-inverter PMOS,
# off with VDD across them. The latch devices have no voltage across them, and the inverter NMOS are on with
# none across them. Gate and junction leakage are left out, and the inputs sit at VDD/2 as in the bench.
proc leakage::predict {sizes corner} {
    set vdd [nodes::vdd $sizes $corner]
    set tail_v [integration::idle_tail $sizes $corner [expr {$vdd / 2}]]
    set terms [dict create \
        tail [nodes::current $sizes $corner tail 0 $tail_v 0] \
        inverter_p [expr {2 * [nodes::current $sizes $corner inverter_p 0 $vdd 0]}]]
    dict for {name current} $terms {
        if {![string is double -strict $current] || $current < 0} {
            error "off current $current A of $name at $corner is not a current"
        }
    }
    return [dict create leakage_na [expr {1e9 * [tcl::mathop::+ {*}[dict values $terms]]}] \
        terms [dict map {name current} $terms {expr {1e9 * $current}}] tail_v $tail_v]
}
