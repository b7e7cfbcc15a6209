# Energy model of the sizing engine: capacitors by the change across them, paths, wiring groups

source sizer/energy.tcl

set good design/sky130/attempts/first.sizes.tcl
set sizes [sizes::read $good]

proc near {value expected tolerance {what ""}} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$what$value, expected $expected within $tolerance"
    }
}

# HAND CALCULATIONS
# Two capacitors of 1 fF while the nets go from the decided state to reset, VDD 1.8 V. DP and DN rise together,
# each fed by its reset PMOS, so DP-DN counts nothing. LP rises by 1.8 V, fed by RESETLP, while OUTP falls by 1.8 V
# through its NMOS, so LP-OUTP takes 1 fF x 3.6 V = 3.6 fC from RESETLP.
set decided [dict create DP 0.0 DN 0.0 LP 0.0 OUTP 1.8 VDD 1.8 VSS 0.0]
set reset [dict create DP 1.8 DN 1.8 LP 1.8 OUTP 0.0 VDD 1.8 VSS 0.0]
set feeders {DP {RESETDP 1.0} DN {RESETDN 1.0} LP {RESETLP 1.0}}

test energy_model.together_counts_nothing {
    set charges [energy::moved {{DP DN 1e-15 ""}} $decided $reset $feeders]
    near [dict get $charges RESETDP] 0.0 1e-21 "RESETDP "
    near [dict get $charges RESETDN] 0.0 1e-21 "RESETDN "
}

test energy_model.apart_counts_twice {
    set charges [energy::moved {{LP OUTP 1e-15 ""}} $decided $reset $feeders]
    near [dict get $charges RESETLP] 3.6e-15 1e-21 "RESETLP "
    expect {[dict size $charges] == 1} "paths [dict keys $charges], expected RESETLP alone"
}

# Either order of the ends gives the same charge
test energy_model.ends_in_either_order {
    set forward [energy::moved {{LP OUTP 1e-15 ""}} $decided $reset $feeders]
    set backward [energy::moved {{OUTP LP 1e-15 ""}} $decided $reset $feeders]
    near [dict get $backward RESETLP] [dict get $forward RESETLP] 1e-21 "RESETLP "
}

# To a net that nothing feeds, such as VSS, once; a path's share scales it
test energy_model.grounded_counts_once_by_share {
    set charges [energy::moved {{LP VSS 1e-15 ""}} $decided $reset {LP {RESETLP 0.25 LATCHPN 0.75}}]
    near [dict get $charges RESETLP] 0.45e-15 1e-21 "RESETLP "
    near [dict get $charges LATCHPN] 1.35e-15 1e-21 "LATCHPN "
}

# A capacitor to VDD: its VDD end gives back what the node's path brings while the node rises, and feeds the
# node's fall itself, so over a cycle the node's path carries it once and the capacitor's own path nothing
test energy_model.vdd_end_on_own_path {
    set rise [energy::moved {{LP VDD 1e-15 wiring}} $decided $reset $feeders]
    set fall [energy::moved {{LP VDD 1e-15 wiring}} $reset $decided {}]
    near [dict get $rise RESETLP] 1.8e-15 1e-21 "RESETLP in the rise "
    near [dict get $rise wiring] -1.8e-15 1e-21 "wiring in the rise "
    near [dict get $fall wiring] 1.8e-15 1e-21 "wiring in the fall "
}

test energy_model.missing_voltage_fails {
    expect_error {*no voltage of net TAIL*} {energy::moved {{TAIL VSS 1e-15 ""}} $decided $reset $feeders}
}

# Load of each output, 20 fF, first sizes at tt, VDD 1.8 V. OUTP rises from 0 to VDD through INVPP and falls
# through its NMOS, so its load takes 20 fF x 1.8 V x 1.8 V = 64.8 fJ, all on INVPP. OUTN stays low, so its load
# takes nothing. The load changes no time that the crowbar depends on.
test energy_model.hand_load_on_rising_output {
    set saved $nodes::load
    try {
        set with [energy::predict $sizes tt 0]
        set nodes::load 0.0
        set without [energy::predict $sizes tt 0]
    } finally {
        set nodes::load $saved
    }
    near [expr {[dict get $with energy_fj] - [dict get $without energy_fj]}] 64.8 0.01 "load energy "
    near [expr {[dict get $with paths INVPP] - [dict get $without paths INVPP]}] 64.8 0.01 "load on INVPP "
    near [expr {[dict get $with paths INVPN] - [dict get $without paths INVPN]}] 0.0 0.01 "load on INVPN "
}

# GROUPS
set couplings {{LP LN 1e-15} {LP VSS 2e-15} {DP DN 3e-15} {DP CLK 4e-15} {OUTP VDD 5e-15}}

test energy_model.group_touching {
    expect {[energy::without $couplings latch] eq {{DP DN 3e-15} {DP CLK 4e-15} {OUTP VDD 5e-15}}}
    expect {[energy::without $couplings clock] eq {{LP LN 1e-15} {LP VSS 2e-15} {DP DN 3e-15} {OUTP VDD 5e-15}}}
}

test energy_model.group_between {
    expect {[energy::without $couplings drain_coupling] eq {{LP LN 1e-15} {LP VSS 2e-15} {DP CLK 4e-15} {OUTP VDD 5e-15}}}
    expect {[llength [energy::without $couplings drain]] == 3}
}

test energy_model.unknown_group_fails {
    expect_error {*no wiring group supply*} {energy::without $couplings supply}
}

# Each coupling counts on both of its nets, and VDD and VSS carry none
test energy_model.totals_on_both_nets {
    set totals [energy::totals $couplings]
    near [dict get $totals LP] 3e-15 1e-24 "LP "
    near [dict get $totals DP] 7e-15 1e-24 "DP "
    near [dict get $totals CLK] 4e-15 1e-24 "CLK "
    near [dict get $totals TAIL] 0.0 1e-24 "TAIL "
    expect {![dict exists $totals VDD]}
}

test energy_model.wiring_flag_fails {
    expect_error {*wiring 2 is not 0 or 1*} {energy::couplings $sizes 2}
}

# WHOLE MODEL
test energy_model.paths_add_up {
    set energy [energy::predict $sizes ff_hot 0]
    near [tcl::mathop::+ {*}[dict values [dict get $energy paths]]] [dict get $energy energy_fj] 1e-9 "paths "
    expect {[lsort [dict keys [dict get $energy paths]]] eq [lsort $energy::paths]}
    near [dict get $energy paths wiring] 0.0 1e-12 "wiring path without wiring "
}

test energy_model.nokit_fails {
    set other $sizes
    dict set other kit name nokit
    expect_error {*kit nokit has no rule file*} {energy::predict $other tt 0}
}

# HELD AGAINST THE ENERGY SPLIT
# Cells measured by make energy-split at ff_hot on the compact latch block (each case file's first line): the
# committed cell that make size writes, and the first and wide-latch attempts, on whose schematic paths the crowbar
# share of kits/sky130.tcl was fitted. A path or a group holds within 25 % of its measured figure, or within 2 % of the
# cell's energy where the measured figure is under 2 % of it; a total holds within 10 %.
source sizer/energy_split.tcl

proc holds {model measured total share what} {
    set bound [expr {abs($measured) < 0.02 * abs($total) ? 0.02 * abs($total) : $share * abs($measured)}]
    if {abs($model - $measured) > $bound} {
        error [format "%s: model %.1f fJ, measured %.1f fJ, off by %.1f fJ against %.1f fJ" $what $model $measured \
            [expr {$model - $measured}] $bound]
    }
}

foreach case {written first wide_latch} {
    set measured [energy_split::load tests/cases/energy_model/$case.tcl]
    set cell [sizes::read [dict get $measured sizes]]
    set input [dict get $measured input]
    set second [dict get $measured second_input]
    set model(schematic) [energy::split $cell ff_hot 0 $input]
    set model(extracted) [energy::split $cell ff_hot 1 $input]
    set model(second) [energy::split $cell ff_hot 1 $second]
    foreach {view run} {schematic schematic extracted extracted second extracted} {
        set total [dict get $measured [expr {$view eq "second" ? "energies_second" : "energies"}] $run]
        test energy_model.${case}_total_$view [list holds [dict get $model($view) energy_fj] $total $total 0.1 "$case $view"]
        if {$view eq "second"} continue
        dict for {path figure} [dict get $measured paths_$view] {
            test energy_model.${case}_${view}_path_$path \
                [list holds [dict get $model($view) paths $path] $figure $total 0.25 "$case $view $path"]
        }
    }
    foreach {view key run} {extracted groups extracted second groups_second extracted} {
        set total [dict get $measured [expr {$view eq "second" ? "energies_second" : "energies"}] $run]
        set suffix [expr {$view eq "second" ? "_second_input" : ""}]
        dict for {group figure} [dict get $measured $key] {
            test energy_model.${case}_group_$group$suffix \
                [list holds [dict get $model($view) groups $group] $figure $total 0.25 "$case $group$suffix"]
        }
    }
}
