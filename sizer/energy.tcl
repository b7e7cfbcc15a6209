# Energy from VDD per comparison: the charge that VDD puts back on each switched node, times VDD

source [file join [file dirname [file normalize [info script]]] regeneration.tcl]

namespace eval energy {
    # Clock period of the energy bench, in s
    variable period 4e-9
    variable left_out {crowbar: the current through the latch at its balanced point and through the output inverter while both its devices conduct}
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

# PREDICT
# At VCM = VDD/2, as the energy bench runs. Each node's charge is its capacitance at the mid of its swing
# times the swing; where a capacitance joins two switched nodes it counts on both. CLK turns over by VDD
# against each node's swing, so the gate-drain capacitance to CLK counts once more.
proc energy::predict {sizes corner {wiring 1}} {
    variable left_out
    set vdd [nodes::vdd $sizes $corner]
    set vcm [expr {$vdd / 2}]
    set point [regeneration::balanced $sizes $corner $vcm]
    set latch [dict get $point latch_v]

    # Reset: the drains and the falling latch node rise from 0 to VDD with CLK low
    set reset [dict create VDD $vdd VSS 0.0 CLK 0.0 INP $vcm INN $vcm TAIL 0.0 DP [expr {$vdd / 2}] \
        DN [expr {$vdd / 2}] LP [expr {$vdd / 2}] LN $vdd OUTP [expr {$vdd / 2}] OUTN 0.0]
    # Compare: the other latch node climbs back from the balanced point, and one output rises, CLK high
    set compare [dict create VDD $vdd VSS 0.0 CLK $vdd INP $vcm INN $vcm TAIL 0.0 DP 0.0 DN 0.0 \
        LP 0.0 LN [expr {($vdd + $latch) / 2}] OUTP [expr {$vdd / 2}] OUTN 0.0]
    set breakdown [dict create]
    foreach node {DP DN LP} {
        set capacitance [nodes::capacitance $sizes $corner $node $reset $wiring]
        dict set breakdown $node [expr {1e15 * $vdd * $vdd * ([dict get $capacitance total] + [dict get $capacitance clock])}]
    }
    set capacitance [nodes::capacitance $sizes $corner LN $compare $wiring]
    dict set breakdown LN [expr {1e15 * $vdd * ([dict get $capacitance total] * ($vdd - $latch) + [dict get $capacitance clock] * $vdd)}]
    set capacitance [nodes::capacitance $sizes $corner OUTP $compare $wiring]
    dict set breakdown OUTP [expr {1e15 * $vdd * $vdd * [dict get $capacitance total]}]

    # The tail node's charge comes from VDD through the drains and the input devices
    # Its capacitance is read at 0 for the rise and then at the mid of the rise
    set rising [dict create VDD $vdd VSS 0.0 CLK 0.0 INP $vcm INN $vcm TAIL 0.0 DP $vdd DN $vdd LP $vdd LN $vdd OUTP 0.0 OUTN 0.0]
    set tail_capacitance [dict get [nodes::capacitance $sizes $corner TAIL $rising $wiring] total]
    set tail [tail_rise $sizes $corner $vcm $tail_capacitance]
    dict set rising TAIL [expr {$tail / 2}]
    set tail_capacitance [dict get [nodes::capacitance $sizes $corner TAIL $rising $wiring] total]
    dict set breakdown TAIL [expr {1e15 * $vdd * $tail_capacitance * $tail}]

    # CROWBAR
    # Left out of energy_fj: an estimate of the latch's balanced current on both sides and of each output
    # inverter's PMOS current with its gate at the balanced point, over the regeneration of the bench's input
    set regeneration [dict get [regeneration::solve $sizes $corner $vcm $wiring] time]
    set inverter [nodes::current $sizes $corner inverter_p [expr {$vdd - $latch}] $vdd 0]
    set crowbar [expr {1e15 * $vdd * $regeneration * 2 * ([dict get $point current] + $inverter)}]
    return [dict create energy_fj [tcl::mathop::+ {*}[dict values $breakdown]] nodes $breakdown \
        tail_reset_v $tail latch_v $latch left_out $left_out crowbar_estimate_fj $crowbar]
}
