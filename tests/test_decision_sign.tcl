# Sign check of the decision bench through the plain ngspice path, at the tt corner

source benches/run.tcl

set deck benches/decision.sp
set cases tests/cases/decision

# RUNS
# Every ngspice run starts at once in a child tclsh with its own folder under build/tests, so that the runs
# overlap; a case then waits for its run. The child prints only the outcome of its script as {code result}.
set prelude {
    source benches/run.tcl
    proc read_file {path} { set channel [open $path]; set text [read $channel]; close $channel; return $text }
    proc write_file {path text} { set channel [open $path w]; puts -nonewline $channel $text; close $channel }
}

proc start {name script} {
    global prelude runs
    set folder build/tests/decision_sign_$name
    file delete -force $folder
    file mkdir $folder
    set body "$prelude\n[list set folder $folder]\nputs \[list \[catch [list $script] result\] \$result\]"
    set runs($name) [list [open |[list tclsh << $body 2> $folder/child.log]] $folder]
}

# Figures of a run; an error of the run is raised here
proc finish {name} {
    global runs outcomes
    if {![info exists outcomes($name)]} {
        lassign $runs($name) channel folder
        set output [read $channel]
        if {[catch {close $channel} message]} {
            set outcomes($name) [list 1 "child of run $name stopped: $message"]
        } elseif {[catch {llength $output} length] || $length != 2} {
            set outcomes($name) [list 1 "child of run $name printed '[string trim $output]'"]
        } else {
            set outcomes($name) $output
        }
    }
    lassign $outcomes($name) code result
    if {$code} {
        error $result
    }
    return $result
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name in [list $figures]"
    }
    return [dict get $figures $name]
}

proc near {figures name expected tolerance} {
    set value [figure $figures $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name = $value, expected $expected within $tolerance"
    }
}

proc run_log {name} {
    return [read_file build/tests/decision_sign_$name/run.log]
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
# One sign cell raises the wrong output on one edge only, and the 1 mV cells all decide rightly.
test decision_sign.wrong_sign_after_idle_voids_low {
    set figures [finish wrong_after_idle]
    expect {[voided wrong_after_idle] eq {{plus 0}}} "voided [voided wrong_after_idle]"
    foreach name {tdec_low_ps cm_ratio} {
        expect {![dict exists $figures $name]} "$name is printed"
    }
    near $figures tdec_ps 350 2
    near $figures tdec_high_ps 250 2
}

test decision_sign.wrong_sign_in_steady_cycle_voids_low {
    set figures [finish wrong_in_steady_cycle]
    expect {[voided wrong_in_steady_cycle] eq {{minus 1}}} "voided [voided wrong_in_steady_cycle]"
    foreach name {tdec_low_ps cm_ratio} {
        expect {![dict exists $figures $name]} "$name is printed"
    }
    near $figures tdec_ps 350 2
    near $figures tdec_high_ps 250 2
}

# Runs that a failed case left unread
foreach name [array names runs] {
    catch {finish $name}
}
