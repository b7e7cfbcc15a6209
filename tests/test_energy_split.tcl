# Energy split: VDD's paths through 0 V sources, the closure, the wiring groups and the runs of the fake cell

source sizer/energy_split.tcl

set good design/sky130/attempts/first.sizes.tcl
set cases tests/cases/energy_split
set fake $cases/fake_extracted.spice
set scratch build/tests/energy_split
file delete -force $scratch
file mkdir $scratch

set sizes [sizes::read $good]

# The fake cell with one line changed; from is a whole line of it
proc edited_fake {name from to} {
    global fake scratch
    set text [read_file $fake]
    set changed [regsub -line "^[string map {. \\.} $from]$" $text $to]
    if {$changed eq $text} {
        error "$fake has no line '$from'"
    }
    write_file $scratch/$name.spice $changed
    return $scratch/$name.spice
}

# Sources of path in a dict of source to path
proc sources_of {sources path} {
    return [dict keys [dict filter $sources value $path]]
}

# ------------------------------------------------------------------------------------------------ PATHS

test energy_split.paths_named_by_instance {
    expect {[energy_split::path_names $sizes] eq {LATCHPP LATCHPN RESETLP RESETLN RESETDP RESETDN INVPP INVPN bulk wiring}} \
        "paths [energy_split::path_names $sizes]"
}

# X8 and X10 have drain and source swapped; each latch PMOS is two devices on two pieces of VDD
test energy_split.devices_found_by_nets {
    set sources [energy_split::instrument $sizes $fake $scratch/paths.spice]
    foreach {path count} {LATCHPP 2 LATCHPN 2 RESETLP 1 RESETLN 1 RESETDP 1 RESETDN 1 INVPP 1 INVPN 1} {
        expect {[llength [sources_of $sources $path]] == $count} "$path has sources [sources_of $sources $path]"
    }
}

# Bulks sit on VDD, p1, p2 and p3, capacitors on p1 and p2; C6 joins p1 to p3 and X20 has every terminal on p3
test energy_split.one_source_for_each_piece {
    set sources [energy_split::instrument $sizes $fake $scratch/paths.spice]
    expect {[llength [sources_of $sources bulk]] == 4} "bulk sources [sources_of $sources bulk]"
    expect {[llength [sources_of $sources wiring]] == 2} "wiring sources [sources_of $sources wiring]"
    set text [read_file $scratch/paths.spice]
    expect {[regexp -line {^C6 VDD__p1 VDD__p3 2e-16$} $text]} "C6 changed"
    expect {[regexp -line {^X20 VDD__p3 VDD__p3 VDD__p3 VDD__p3 } $text]} "the dummy X20 changed"
    expect {[regexp -line {^X8 vsplit\d+_node ln lp__a2 vsplit\d+_node } $text]} "X8 not rerouted"
}

test energy_split.missing_fed_device_fails {
    set cell [edited_fake no_invpp {X15 OUTP lp VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18} ""]
    expect_error {*no device of INVPP, which VDD feeds*} {energy_split::instrument $sizes $cell $scratch/out.spice}
}

test energy_split.device_of_no_instance_fails {
    set cell [edited_fake stranger {X16 OUTN ln VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18} \
        {X16 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18}]
    expect_error {*device X16 * is no instance of the cell*} {energy_split::instrument $sizes $cell $scratch/out.spice}
}

# INVPP is 1.26 um wide; 1 % is the bound
test energy_split.width_just_inside_passes {
    set cell [edited_fake width_inside {X15 OUTP lp VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18} \
        {X15 OUTP lp VDD VDD sky130_fd_pr__pfet_01v8 w=1.272 l=0.18}]
    energy_split::instrument $sizes $cell $scratch/out.spice
}

test energy_split.width_just_past_fails {
    set cell [edited_fake width_past {X15 OUTP lp VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18} \
        {X15 OUTP lp VDD VDD sky130_fd_pr__pfet_01v8 w=1.274 l=0.18}]
    expect_error {*INVPP has 1.274 um*} {energy_split::instrument $sizes $cell $scratch/out.spice}
}

test energy_split.resistor_from_vdd_to_another_net_fails {
    set cell [edited_fake leak {R3 VDD__p2 VDD__p3 5} {R3 VDD__p2 lp 5}]
    expect_error {*resistor R3 joins VDD to LP*} {energy_split::instrument $sizes $cell $scratch/out.spice}
}

test energy_split.garbled_netlist_fails {
    set cell [edited_fake garbled {C4 dp dn 3e-16} {C4 dp dn 3e-16 extra}]
    expect_error {*line * is not a capacitor*} {energy_split::instrument $sizes $cell $scratch/out.spice}
}

# ------------------------------------------------------------------------------------------------ CLOSURE

# Two paths of 60 and 40.05 fJ against totals a little above and below their sum; the bound is 0.1 %
proc closure {total} {
    global sizes
    set sources {vsplit1 RESETLP vsplit2 INVPP}
    energy_split::paths [energy_split::path_names $sizes] $sources \
        [dict create energy_fj $total vsplit1_fj 60.0 vsplit2_fj 40.05]
}

test energy_split.closure_just_inside_passes {
    closure 100.0
    closure 100.1
}

test energy_split.paths_short_of_total_fail {
    expect_error {paths add up to 100 fJ against 100.2 fJ*} {closure 100.2}
}

test energy_split.paths_over_total_fail {
    expect_error {paths add up to 100 fJ against 99.9 fJ*} {closure 99.9}
}

test energy_split.paths_sum_by_path {
    set paths [closure 100.05]
    expect {[dict get $paths RESETLP] == 60.0 && [dict get $paths bulk] == 0.0} "paths $paths"
}

# ------------------------------------------------------------------------------------------------ GROUPS

test energy_split.capacitor_to_unknown_net_fails {
    set cell [edited_fake unknown_net {C10 OUTP CLK 2e-16} {C10 OUTP gate_a 2e-16}]
    expect_error {*sits on gate_a, which is no net of the cell*} {
        energy_split::scaled $sizes $cell $scratch/out.spice all 0
    }
}

test energy_split.group_picks_its_capacitors {
    energy_split::scaled $sizes $fake $scratch/zero_latch.spice latch 0
    set text [read_file $scratch/zero_latch.spice]
    foreach name {C1 C2 C3 C7} {
        expect {[regexp -line "^$name \\S+ \\S+ 0.0$" $text]} "$name not zeroed"
    }
    foreach name {C4 C5 C8 C9 C10} {
        expect {![regexp -line "^$name \\S+ \\S+ 0.0$" $text]} "$name zeroed"
    }
}

test energy_split.coupling_alone {
    energy_split::scaled $sizes $fake $scratch/zero_coupling.spice drain_coupling 0
    set zeroed [regexp -all -inline -line {^C\d+ \S+ \S+ 0.0$} [read_file $scratch/zero_coupling.spice]]
    expect {$zeroed eq {{C4 dp dn 0.0}}} "zeroed $zeroed"
}

test energy_split.halved {
    energy_split::scaled $sizes $fake $scratch/halved.spice all 0.5
    expect {[regexp -line {^C1 lp VSS 1e-15$} [read_file $scratch/halved.spice]]}
}

# No capacitor of the fake touches TAIL
test energy_split.group_without_capacitor_fails {
    expect_error {*no capacitor in group tail*} {energy_split::scaled $sizes $fake $scratch/out.spice tail 0}
}

# ------------------------------------------------------------------------------------------------ RUNS

test energy_split.runs_of_each_deck_labelled {
    file mkdir $scratch/labelled
    set runs [energy_split::wiring_runs $sizes $fake $scratch/labelled {zero_latch latch 0} {one.sp "" two.sp _second}]
    set labels [lmap run $runs {lindex $run 0}]
    expect {$labels eq {extracted zero_latch extracted_second zero_latch_second}} "labels $labels"
    set decks [lmap run $runs {lindex $run 2}]
    expect {$decks eq {one.sp one.sp two.sp two.sp}} "decks $decks"
}

# The fake's paths, the two groups that share C7 zeroed in both orders, and the fake at 100 mV, in one batch of
# runs. The fake's own offset lies between 20 and 100 mV toward OUTN, so at the bench's 1 mV it raises OUTN.
set paths_sources [energy_split::instrument $sizes $fake $scratch/paths.spice]
energy_split::deck $paths_sources $scratch/paths.sp
energy_split::deck {} $scratch/bench_1mv.sp
energy_split::deck {} $scratch/bench_100mv.sp 0.1
set runs [list [list paths $scratch/paths.spice $scratch/paths.sp $paths_sources] \
    [list plus $fake $scratch/bench_100mv.sp {}]]
foreach {order groups} {first {latch drain} second {drain latch}} {
    file mkdir $scratch/$order
    set selections [concat {*}[lmap group $groups {list zero_$group $group 0}]]
    foreach run [energy_split::wiring_runs $sizes $fake $scratch/$order $selections [list $scratch/bench_1mv.sp ""]] {
        lappend runs [lreplace $run 0 0 ${order}_[lindex $run 0]]
    }
}
set batch [list [catch {energy_split::run_all $runs sky130 tt $scratch/runs} message] $message]

proc batch {} {
    global batch
    lassign $batch failed result
    if {$failed} {
        error $result
    }
    return $result
}

test energy_split.paths_add_up_on_fake_cell {
    set figures [dict get [batch] paths]
    set paths [energy_split::paths [energy_split::path_names $sizes] $paths_sources $figures]
    set total [dict get $figures energy_fj]
    expect {$total > 10} "energy_fj = $total"
    # The sources leave the circuit as it was
    set plain [dict get [batch] first_extracted energy_fj]
    expect {abs($total - $plain) <= 1e-3 * $plain} "with sources $total fJ, without $plain fJ"
}

test energy_split.group_shares_agree_in_both_orders {
    foreach order {first second} {
        set energies [dict create]
        dict for {label figures} [batch] {
            if {[regexp "^${order}_(.*)$" $label -> name]} {
                dict set energies $name [dict get $figures energy_fj]
            }
        }
        set shares($order) [energy_split::shares $energies {latch drain}]
    }
    foreach group {latch drain} {
        set first [dict get $shares(first) $group]
        set second [dict get $shares(second) $group]
        expect {abs($first - $second) <= 1e-3 * abs($first)} "$group: $first fJ first, $second fJ second"
        expect {abs($first) > 0.5} "$group share $first fJ"
    }
}

test energy_split.decisions_of_fake_cell {
    expect {[dict get [batch] paths decision] eq "OUTN"} "at 1 mV with the path sources [dict get [batch] paths decision]"
    expect {[dict get [batch] first_extracted decision] eq "OUTN"} "at 1 mV [dict get [batch] first_extracted decision]"
    expect {[dict get [batch] plus decision] eq "OUTP"} "at 100 mV [dict get [batch] plus decision]"
    dict for {label figures} [batch] {
        expect {[dict get $figures decision] in {OUTP OUTN}} "$label decided [dict get $figures decision]"
    }
}

# The derived deck prints one sign's line, and its energy_fj is that run's energy
test energy_split.derived_deck_runs_one_sign {
    batch
    set log [read_file $scratch/runs/first_extracted/run.log]
    set lines [regexp -all -inline -line {^energy: polarity .*$} $log]
    expect {[llength $lines] == 1} "sign lines: $lines"
    expect {[regexp {^energy: polarity 1 takes (\S+) fJ from VDD} [lindex $lines 0] -> energy]} "line [lindex $lines 0]"
    set figure [dict get [batch] first_extracted energy_fj]
    expect {abs($figure - $energy) <= 1e-5 * abs($energy)} "energy_fj $figure against $energy fJ of the run"
}

test energy_split.failed_run_fails {
    expect_error {runs failed: broken: *ngspice*} {
        energy_split::run_all [list [list broken $cases/no_cell.spice benches/energy.sp {}]] sky130 tt $scratch/broken
    }
}

# ------------------------------------------------------------------------------------------------ RESULT

test energy_split.garbled_measured_file_fails {
    write_file $scratch/measured.tcl "# tclsh sizer/energy_split.tcl measure x ff_hot y\n\{unbalanced\n"
    expect_error {measured split*} {energy_split::load $scratch/measured.tcl}
}

test energy_split.measured_file_without_decisions_fails {
    set result [dict create sizes x measured_sizes x corner ff_hot window {15.9n 19.9n} input 0.001 second_input 0.02 \
        energies {} energies_second {} paths_schematic {} paths_extracted {} groups {} groups_second {}]
    write_file $scratch/measured.tcl "# tclsh sizer/energy_split.tcl measure x ff_hot y\n$result\n"
    expect_error {*no decisions} {energy_split::load $scratch/measured.tcl}
}
