# Input-referred noise estimate of the comparator: thermal noise over the integration window, latch noise and reset kT/C

set noise_here [file dirname [file normalize [info script]]]
source [file join $noise_here offset.tcl]
source [file join $noise_here regeneration.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    # Excess noise factor of the channel. 2/3 holds for long devices in strong inversion and short devices
    # sit above it, so 1 is taken until the noise bench measures the cell.
    variable gamma 1.0
}

# Noise in mV rms at the input at VCM = VDD/2, each term in mV rms (they add in power) and the figures used
proc noise::estimate {sizes corner {wiring 1}} {
    variable boltzmann
    variable gamma
    set point [nodes::corner $sizes $corner]
    set kt [expr {$boltzmann * ([dict get $point temp] + 273.15)}]
    set vdd [dict get $point vdd]
    set vcm [expr {$vdd / 2}]
    set share [boost::share $sizes $corner $vcm]
    set integration [integration::solve $sizes $corner $vcm $wiring]
    set regeneration [regeneration::solve $sizes $corner $vcm $wiring]
    set balanced [regeneration::balanced $sizes $corner $vcm]
    set latch_sensitivity [dict get [offset::sensitivities $sizes $corner $vcm $wiring] latch_n]
    set drain [dict get $integration drain_capacitance]
    set gain [dict get $integration gain]
    foreach {name value} [list drain $drain gain $gain] {
        if {![string is double -strict $value] || $value <= 0} {
            error "integration $name $value at $corner is not positive"
        }
    }

    # INTEGRATION
    # Each drain integrates the noise current 4 k T gamma gm of its half over the window. The gain is the
    # integral of the input gm over the window over C, so the input half leaves 4 k T gamma G C / C^2 on the
    # drain difference, 4 k T gamma / (G C) at the input. The boost half is taken in the ratio of the gm at
    # the integration point, because integration::solve gives no integral of the boost gm.
    set variances [dict create]
    set ratio [expr {[dict get $share gm_boost] / [dict get $share gm_input]}]
    dict set variances input [expr {4 * $kt * $gamma / ($gain * $drain)}]
    dict set variances boost [expr {4 * $kt * $gamma * $ratio / ($gain * $drain)}]

    # LATCH
    # Noise current that lands on a latch node grows with the signal from the start of regeneration, which
    # leaves 2 k T gamma gm_x / (gm C) on the latch-node difference. That difference acts as a gate shift of
    # the latch NMOS pair, so it goes back to the input through their sensitivity.
    set gm_latch [dict get $regeneration gm_latch]
    set latch [dict get $regeneration latch_capacitance]
    foreach {pair gm} [list latch_n [dict get $balanced gm_n] latch_p [dict get $balanced gm_p]] {
        dict set variances $pair [expr {2 * $kt * $gamma * $gm / ($gm_latch * $latch) * $latch_sensitivity ** 2}]
    }

    # RESET
    # kT/C on each node when the reset PMOS open with CLK, at the voltages of reset: sqrt(2kT/C) on the
    # difference, by the gain back from the drains and through the latch sensitivity from the latch nodes
    set voltages [integration::voltages $sizes $corner $vcm [dict get $integration idle_tail_v] $vdd]
    set drain_reset [dict get [nodes::capacitance $sizes $corner DP $voltages $wiring] total]
    set latch_reset [dict get [nodes::capacitance $sizes $corner LP $voltages $wiring] total]
    dict set variances reset_drain [expr {2 * $kt / $drain_reset / $gain ** 2}]
    dict set variances reset_latch [expr {2 * $kt / $latch_reset * $latch_sensitivity ** 2}]

    # TOTAL
    set total 0.0
    set terms [dict create]
    dict for {name variance} $variances {
        set total [expr {$total + $variance}]
        dict set terms $name [expr {1e3 * sqrt($variance)}]
    }
    set inputs [dict create kt $kt gamma $gamma gm_input [dict get $share gm_input] gm_boost [dict get $share gm_boost] \
        drain $drain gain $gain gm_n [dict get $balanced gm_n] gm_p [dict get $balanced gm_p] \
        gm_latch $gm_latch latch $latch latch_sensitivity $latch_sensitivity drain_reset $drain_reset latch_reset $latch_reset]
    return [dict create noise_mv [expr {1e3 * sqrt($total)}] terms $terms inputs $inputs]
}
