# Energy split: VDD's paths through 0 V sources, the wiring groups, the derived deck and the note's writer

source sizer/energy_note.tcl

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

# ------------------------------------------------------------------------------------------------ DECK AND LOG

test energy_split.deck_takes_the_bench_window {
    energy_split::deck {vsplit1 RESETLP vsplit2 bulk} $scratch/deck.sp
    set text [read_file $scratch/deck.sp]
    regexp -line {^meas tran charge_vdd INTEG i\(VDD\) (FROM=\S+ TO=\S+)$} [read_file benches/energy.sp] -> window
    foreach source {vsplit1 vsplit2} {
        expect {[regexp -line "^meas tran q_$source INTEG i\\(v\\.xdut\\.$source\\) $window$" $text]} "no measure of $source"
        expect {[regexp -line "^echo \"${source}_fj = \\\$&${source}_fj\"$" $text]} "no echo of $source"
    }
}

test energy_split.bench_without_window_fails {
    write_file $scratch/no_window.sp [regsub -line {^meas tran charge_vdd .*$} [read_file benches/energy.sp] {}]
    set saved $energy_split::deck
    set energy_split::deck $scratch/no_window.sp
    try {
        expect_error {*no measure of the VDD charge*} {energy_split::deck {vsplit1 RESETLP} $scratch/deck.sp}
    } finally {
        set energy_split::deck $saved
    }
}

test energy_split.log_read {
    set figures [energy_split::figures "x\nenergy_fj = 363.438\nvsplit1_fj = -1.2E-02\n" {energy_fj vsplit1_fj}]
    expect {[dict get $figures vsplit1_fj] == -0.012}
}

test energy_split.garbled_energy_line_fails {
    expect_error {*can't read 'energy_fj = 363.4.38'*} {energy_split::figures "energy_fj = 363.4.38\n" energy_fj}
}

test energy_split.unresolved_energy_line_fails {
    expect_error {*can't read*} {energy_split::figures "energy_fj = \$&energy_fj\n" energy_fj}
}

test energy_split.missing_energy_line_fails {
    expect_error {*0 lines of vsplit2_fj*} {energy_split::figures "energy_fj = 1\nvsplit1_fj = 2\n" {energy_fj vsplit2_fj}}
}

test energy_split.twice_printed_line_fails {
    expect_error {*2 lines of energy_fj*} {energy_split::figures "energy_fj = 1\nenergy_fj = 2\n" energy_fj}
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

# The fake's paths, and the two groups that share C7 zeroed in both orders, in one batch of runs
set paths_sources [energy_split::instrument $sizes $fake $scratch/paths.spice]
energy_split::deck $paths_sources $scratch/paths.sp
set runs [list [list paths $scratch/paths.spice $scratch/paths.sp $paths_sources]]
foreach {order groups} {first {latch drain} second {drain latch}} {
    file mkdir $scratch/$order
    set selections [concat {*}[lmap group $groups {list zero_$group $group 0}]]
    foreach run [energy_split::wiring_runs $sizes $fake $scratch/$order $selections] {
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

test energy_split.failed_run_fails {
    expect_error {runs failed: broken: *ngspice*} {
        energy_split::run_all [list [list broken $cases/no_cell.spice benches/energy.sp {}]] sky130 tt $scratch/broken
    }
}

# ------------------------------------------------------------------------------------------------ NOTE

# A measured split and model splits made up for the writer; the model is a stub until energy::split lands
set measured [dict create sizes $good measured_sizes $good corner ff_hot window {15.9n 19.9n} \
    energies {schematic 241.5 schematic_paths 241.5 extracted 363.4 extracted_paths 363.4 all_zero 246.7 halved 304.5} \
    paths_schematic {LATCHPP 15.1 LATCHPN 24.0 RESETLP 42.3 RESETLN -5.9 RESETDP 43.9 RESETDN 43.9 INVPP 72.2 INVPN 6.4 bulk -0.5 wiring 0.0} \
    paths_extracted {LATCHPP 28.3 LATCHPN 46.6 RESETLP 69.3 RESETLN -12.4 RESETDP 65.3 RESETDN 68.8 INVPP 85.4 INVPN 12.2 bulk 0.0 wiring 0.0} \
    groups {latch 70.6 clock 32.0 output 28.3 drain 17.1 tail 3.9 input 12.7 drain_coupling -1.6}]

proc stub {wiring {drop ""} {add ""}} {
    global measured
    set model [dict create energy_fj [expr {$wiring ? 350.0 : 240.0}] \
        paths [dict get $measured [expr {$wiring ? "paths_extracted" : "paths_schematic"}]]]
    dict set model paths RESETLP [expr {$wiring ? 80.0 : 40.0}]
    if {$wiring} {
        dict set model groups [dict get $measured groups]
        dict set model groups latch 52.0
    }
    foreach {key name} $drop {
        dict unset model $key $name
    }
    foreach {key name} $add {
        dict set model $key $name 1.0
    }
    return $model
}

# Runs body with energy::split replaced by script, or removed when script is empty
proc with_model {script body} {
    set saved [expr {[info commands ::energy::split] ne ""}]
    if {$saved} {
        rename ::energy::split ::energy::split_saved
    }
    if {$script ne ""} {
        proc ::energy::split {sizes corner wiring} $script
    }
    try {
        uplevel 1 $body
    } finally {
        if {$script ne ""} {
            rename ::energy::split {}
        }
        if {$saved} {
            rename ::energy::split_saved ::energy::split
        }
    }
}

test energy_note.written_from_stub {
    with_model {stub $wiring} {
        write_file $scratch/template.md "on @COMMIT@ for @SIZES@ at @CORNER@, @WINDOW@\n@PATHS@\n@GROUPS@\n@TOTALS@\n"
        set schematic [energy_note::model $sizes ff_hot 0 $measured]
        set extracted [energy_note::model $sizes ff_hot 1 $measured]
        energy_note::write $measured $schematic $extracted $scratch/template.md $scratch/note.md abc1234
    }
    set text [read_file $scratch/note.md]
    expect {[string match "on abc1234 for $good at ff_hot, 15.9n to 19.9n*" $text]} "head: [string range $text 0 80]"
    foreach row {
        "| RESETLP | 42.3 | 69.3 | 40.0 | 80.0 | +10.7 fJ (+15 %) |"
        "| bulk | -0.5 | 0.0 | -0.5 | 0.0 | 0.0 fJ |"
        "| RESETLN | -5.9 | -12.4 | -5.9 | -12.4 | 0.0 fJ (0 %) |"
        "| latch | LP, LN | 70.6 | 52.0 | -18.6 fJ (-26 %) |"
        "| drain_coupling | DP to DN only | -1.6 | -1.6 | 0.0 fJ (0 %) |"
        "| every wiring capacitor halved | 304.5 | not modelled |"
        "| as extracted | 363.4 | 350.0 |"
    } {
        expect {[string first $row $text] >= 0} "no row '$row' in $text"
    }
}

test energy_note.missing_model_fails {
    with_model "" {
        expect_error {*has no energy::split*} {energy_note::model $sizes ff_hot 1 $measured}
    }
}

test energy_note.model_path_the_measurement_lacks_fails {
    with_model {stub $wiring {} {paths gate}} {
        expect_error {*gives paths gate that the measurement lacks*} {energy_note::model $sizes ff_hot 0 $measured}
    }
}

test energy_note.measured_path_the_model_lacks_fails {
    with_model {stub $wiring {paths wiring}} {
        expect_error {*lacks paths wiring that the measurement has*} {energy_note::model $sizes ff_hot 1 $measured}
    }
}

test energy_note.model_group_the_measurement_lacks_fails {
    with_model {stub $wiring {} {groups supply}} {
        expect_error {*gives groups supply that the measurement lacks*} {energy_note::model $sizes ff_hot 1 $measured}
    }
}

test energy_note.measured_group_the_model_lacks_fails {
    with_model {stub $wiring {groups tail}} {
        expect_error {*lacks groups tail that the measurement has*} {energy_note::model $sizes ff_hot 1 $measured}
    }
}

test energy_note.model_without_groups_fails {
    with_model {set model [stub $wiring]; dict unset model groups; return $model} {
        expect_error {*gives no groups*} {energy_note::model $sizes ff_hot 1 $measured}
    }
}

test energy_note.gap_in_both_directions {
    expect {[energy_note::gap 110 100] eq "+10.0 fJ (+10 %)"} [energy_note::gap 110 100]
    expect {[energy_note::gap 90 100] eq "-10.0 fJ (-10 %)"} [energy_note::gap 90 100]
    expect {[energy_note::gap 0.3 0.1] eq "+0.2 fJ"} [energy_note::gap 0.3 0.1]
    expect {[energy_note::gap -0.04 0.0] eq "0.0 fJ"} [energy_note::gap -0.04 0.0]
    expect {[energy_note::fj -0.04] eq "0.0"} [energy_note::fj -0.04]
}

test energy_note.garbled_measured_file_fails {
    write_file $scratch/measured.tcl "# tclsh sizer/energy_split.tcl measure x ff_hot y\n\{unbalanced\n"
    expect_error {measured split*} {energy_split::load $scratch/measured.tcl}
}
