# Sign check of the decision bench through the plain ngspice path, at the tt corner

source benches/run.tcl

set deck benches/decision.sp
set cases tests/cases/decision

set group decision_sign
source tests/bench_runs.tcl

proc near {figures name expected tolerance} {
    set value [figure $figures $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name = $value, expected $expected within $tolerance"
    }
}


# Cells that the run log names as giving no valid decision, each as {cell cycle}
proc voided {name} {
    set found {}
    foreach {-> cell cycle} [regexp -all -inline -line {^decision: cell (\w+) gave no valid decision in cycle (\d)$} [run_log $name]] {
        lappend found [list $cell $cycle]
    }
    return $found
}

# A wrong-sign fake run with one scenario, or with none
proc start_fake {name args} {
    global deck cases
    set netlists [list $cases/fake_wrong_sign.spice]
    foreach scenario $args {
        lappend netlists $cases/$scenario
    }
    start $name [string map [list DECK $deck NETLISTS [list $netlists]] {
        bench::run sky130 tt DECK NETLISTS $folder
    }]
}

start_fake all_right
start_fake wrong_after_idle wrong_sign_idle_plus.spice
start_fake wrong_in_steady_cycle wrong_sign_steady_minus.spice
start_fake wrong_after_opposite wrong_sign_opposite_minus.spice

# DELAYS
# The fake answers after 350 ps at mid, 250 ps at high and 600 ps at low common mode, where the sign cells
# also sit, so a run without a wrong sign gives tdec_low_ps 600 and cm_ratio 2.4.
test decision_sign.all_right_gives_all_figures {
    set figures [finish all_right]
    near $figures tdec_ps 350 2
    near $figures tdec_high_ps 250 2
    near $figures tdec_low_ps 600 2
    near $figures cm_ratio 2.4 0.01
    expect {[voided all_right] eq {}} "voided [voided all_right]"
}

# WRONG SIGN
# One sign cell raises the wrong output on one edge only, and the 1 mV cells all decide rightly. The steady
# cycle of the fake is the sixth edge, which the deck measures as cycle 2, after the same decision.
test decision_sign.wrong_sign_after_idle_voids_low {
    set figures [finish wrong_after_idle]
    expect {[voided wrong_after_idle] eq {{plus 0}}} "voided [voided wrong_after_idle]"
    foreach name {tdec_low_ps cm_ratio} {
        expect {![dict exists $figures $name]} "$name is printed"
    }
    near $figures tdec_ps 350 2
    near $figures tdec_high_ps 250 2
}

# A wrong sign at -100 mV on one later edge voids the low figures alone
proc wrong_sign_later {name voided} {
    set figures [finish $name]
    expect {[voided $name] eq $voided} "voided [voided $name]"
    foreach figure {tdec_low_ps cm_ratio} {
        expect {![dict exists $figures $figure]} "$figure is printed"
    }
    near $figures tdec_ps 350 2
    near $figures tdec_high_ps 250 2
}

test decision_sign.wrong_sign_in_steady_cycle_voids_low {
    wrong_sign_later wrong_in_steady_cycle {{minus 2}}
}

test decision_sign.wrong_sign_after_opposite_decision_voids_low {
    wrong_sign_later wrong_after_opposite {{minus 1}}
}

# Runs that a failed case left unread
foreach name [array names runs] {
    catch {finish $name}
}
