# Idle of the benches: the operating point at a small gmin, and the sign check of a cell with a small tail

source benches/run.tcl

set deck benches/decision.sp
set good design/sky130/attempts/first.sizes.tcl
set cases tests/cases/decision

set group decision_idle
source tests/bench_runs.tcl

# The decision deck at VCM = 0.45 VDD with its gmin set, and its control block cut after the optran line and
# ended by an operating point that prints the tail voltage
proc start_idle {name gmin} {
    global deck good
    start $name [string map [list DECK $deck GOOD $good GMIN $gmin] {
        set text [read_file DECK]
        set count [regsub -line {^(\.option gmin=)\S+} $text {\1GMIN} text]
        if {$count != 1} {
            error "DECK has no single gmin option"
        }
        if {[regsub -line {^\.param vcm=\S+$} $text {.param vcm=0.45} text] != 1} {
            error "DECK has no single vcm parameter"
        }
        if {![regexp -indices -line {^optran .*$} $text optran]} {
            error "DECK has no optran line"
        }
        set text [string range $text 0 [lindex $optran 1]]
        append text "\nop\nlet tail_v = v(xdut.tail)\necho \"tail_v = \$&tail_v\"\n.endc\n.end\n"
        write_file $folder/idle.sp $text
        write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
        bench::run sky130 ss_cold $folder/idle.sp [list $folder/strongarm_boosted.spice] $folder
    }]
}

proc start_tail {name} {
    global deck cases
    start $name [string map [list DECK $deck CASES $cases NAME $name] {
        write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read CASES/NAME.sizes.tcl] boosted]
        bench::run sky130 ss_cold DECK [list $folder/strongarm_boosted.spice] $folder
    }]
}

foreach {name gmin} {idle_deck 1e-17 idle_limit 1e-18 idle_default 1e-12} {
    start_idle $name $gmin
}
start_tail tail_2x3_1um
start_tail tail_2x4_1um

# GMIN OF EVERY BENCH
test decision_idle.benches_solve_idle_at_small_gmin {
    foreach path {benches/decision.sp benches/offset.sp benches/energy.sp benches/leakage.sp} {
        set text [read_file $path]
        expect {[regexp -line {^\.option gmin=(\S+)} $text -> gmin]} "$path sets no gmin"
        expect {[regexp -line {^optran 1 100 1 } $text]} "$path takes no 100 gmin steps"
        expect {[string is double -strict $gmin] && $gmin <= 1e-17} "$path: gmin $gmin"
    }
}

# TAIL VOLTAGE AT IDLE
# At ss_cold and VCM = 0.45 VDD the tail node of the committed cell sits within 5 mV of its value at gmin
# 1e-18. The default gmin of 1e-12 S holds it far lower, which the same check must catch.
proc tail_gap {name} {
    set limit [figure [finish idle_limit] tail_v]
    set value [figure [finish $name] tail_v]
    return [expr {abs($value - $limit)}]
}

test decision_idle.tail_within_5mv_of_limit {
    set gap [tail_gap idle_deck]
    expect {$gap < 5e-3} "tail at the deck's gmin is [format %.1f [expr {1e3 * $gap}]] mV from its limit"
}

test decision_idle.default_gmin_caught {
    set gap [tail_gap idle_default]
    expect {$gap > 5e-3} "tail at gmin 1e-12 is only [format %.1f [expr {1e3 * $gap}]] mV from its limit"
}

# A DC SOLUTION, NOT THE RAMP
# ngspice's transient fallback would stand in for idle silently, so every run of this file must do without it.
test decision_idle.no_transient_fallback {
    foreach name {idle_deck idle_limit tail_2x3_1um tail_2x4_1um} {
        finish $name
        expect {![regexp -line {Transient op started} [run_log $name]]} "run $name fell back on the transient operating point"
    }
}

# SIGN CHECK OF A SMALL TAIL
# Two tail variants of the first sizing at ss_cold: 2 units of 3 fingers of 1 um decide wrong at +-100 mV
# on the first edge after idle, and 2 units of 4 fingers pass.
test decision_idle.small_tail_wrong_after_idle {
    set figures [finish tail_2x3_1um]
    foreach name {tdec_low_ps cm_ratio} {
        expect {![dict exists $figures $name]} "$name is printed"
    }
    expect {[regexp -line {^decision: cell (plus|minus) gave no valid decision in cycle 0$} [run_log tail_2x3_1um]]} \
        "no wrong-sign line after idle"
}

test decision_idle.larger_tail_passes {
    set figures [finish tail_2x4_1um]
    foreach name {tdec_ps tdec_low_ps tdec_high_ps cm_ratio} {
        figure $figures $name
    }
}

foreach name [array names runs] {
    catch {finish $name}
}
