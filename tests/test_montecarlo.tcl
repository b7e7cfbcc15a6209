# Offset Monte Carlo of the schematic in lockstep runs, against the offset bench, the signoff sigma and garbled inputs

source sizer/montecarlo.tcl

set good design/sky130/strongarm_boosted.sizes.tcl
set committed [sizes::read $good]
set shifts tests/cases/offset

set group montecarlo
source tests/bench_runs.tcl

# RUNS
# Three children at once, each running its calls one after another; each call's outcome is kept as
# {code result} under its name, so that one failed call fails only its own cases
set outcomes_script {
    source sizer/montecarlo.tcl
    set outcomes [dict create]
    foreach {name body} $calls {
        dict set outcomes $name [list [catch $body result] $result]
    }
    set outcomes
}

proc start_calls {name calls} {
    global outcomes_script
    start $name "[list set calls $calls]\n$outcomes_script"
}

# 40 samples at tt, as the engine runs them
start_calls sampled [string map [list GOOD $good] {
    samples {montecarlo::offsets [sizes::read GOOD] tt 40 1221 $folder/samples}
}]

start_calls repeats [string map [list GOOD $good] {
    first {montecarlo::offsets [sizes::read GOOD] tt 10 7 $folder/first}
    again {montecarlo::offsets [sizes::read GOOD] tt 10 7 $folder/again}
    other {montecarlo::offsets [sizes::read GOOD] tt 10 8 $folder/other}
}]

# Mismatch off over two runs; the deck of two copies around the shift wrappers of the offset bench; the offset
# bench alone on the seed of the first run of the 40 samples; a cell under another name, which the deck lacks
start_calls fixed [string map [list GOOD $good SHIFTS $shifts] {
    no_mismatch {montecarlo::offsets [sizes::read GOOD] tt 12 1221 $folder/no_mismatch 0}
    shift_inp_20mv {
        file mkdir $folder/sign
        write_real_cell GOOD $folder/sign/strongarm_boosted_real.spice
        write_file $folder/sign/offsets.sp [montecarlo::deck 2]
        bench::run sky130 tt $folder/sign/offsets.sp \
            [list $folder/sign/strongarm_boosted_real.spice SHIFTS/shift_inp_20mv.spice] $folder/sign
    }
    shift_inp_160mv {
        file mkdir $folder/bound
        write_real_cell GOOD $folder/bound/strongarm_boosted_real.spice
        write_file $folder/bound/offsets.sp [montecarlo::deck 2]
        set figures [bench::run sky130 tt $folder/bound/offsets.sp \
            [list $folder/bound/strongarm_boosted_real.spice SHIFTS/shift_inp_160mv.spice] $folder/bound]
        list $figures [read_file $folder/bound/run.log]
    }
    bench {
        file mkdir $folder/bench
        write_file $folder/bench/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
        bench::run sky130 tt benches/offset.sp [list $folder/bench/strongarm_boosted.spice] $folder/bench 1 \
            [expr {1221 * $montecarlo::seeds_per_seed + 1}]
    }
    renamed_cell {
        set sizes [sizes::read GOOD]
        dict set sizes cell strongarm_renamed
        montecarlo::offsets $sizes tt 2 1221 $folder/renamed_cell
    }
}]

proc outcome {run name} {
    set outcomes [finish $run]
    if {![dict exists $outcomes $name]} {
        error "run $run has no call $name"
    }
    lassign [dict get $outcomes $name] code result
    if {$code} {
        error $result
    }
    return $result
}

proc outcome_error {run name pattern} {
    set outcomes [finish $run]
    lassign [dict get $outcomes $name] code result
    if {!$code} {
        error "call $name gave [list $result], expected an error matching '$pattern'"
    }
    if {![string match -nocase $pattern $result]} {
        error "error '$result' does not match '$pattern'"
    }
}

# DECK
# The settings of benches/offset.sp, line for line
test montecarlo.deck_settings_of_bench {
    set bench [read_file benches/offset.sp]
    set deck [montecarlo::deck 3]
    expect {[string match "Input offset of 3 copies*" [lindex [split $deck \n] 0]]} "title [lindex [split $deck \n] 0]"
    foreach pattern {{^\.option .*$} {^\.param edge=.*$} {^\.param first_edge=.*$} {^optran .*$} {^VCLK .*$}} {
        expect {[regexp -line $pattern $bench line]} "benches/offset.sp has no line $pattern"
        expect {[lsearch -exact [split $deck \n] $line] >= 0} "the deck lacks '$line'"
    }
    expect {[regexp -line {^  tran .*$} $bench tran]} "benches/offset.sp has no tran line"
    expect {[regexp -line {^while step lt (\d+) } $bench -> halvings]} "benches/offset.sp has no halving loop"
    expect {[regexp -line {^  meas tran outp_end FIND v\(outp\) (AT=\S+)$} $bench -> at]} "benches/offset.sp reads no OUTP"
    expect {[regexp -all -line "^[string map {. \\.} $tran]\$" $deck] == 2} "the deck lacks '$tran' twice"
    expect {[lsearch -exact [split $deck \n] "while step lt $halvings"] >= 0} "the deck lacks $halvings halvings"
    expect {[lsearch -exact [split $deck \n] "  meas tran outp_end3 FIND v(outp3) $at"] >= 0} "the deck reads OUTP elsewhere"
    foreach line {{  reset} {  destroy all} {foreach bound -150 150} {  alterparam vin3 = $value}
            {XDUT3 clk inp3 inn3 outp3 outn3 vdd vss strongarm_boosted} {CLOADN3 outn3 0 20f}
            {VINP3 inp3 0 {0.5*vdd+vin3/2}} {  echo "offset_mv_3 = $&offset_mv"}} {
        expect {[lsearch -exact [split $deck \n] $line] >= 0} "the deck lacks '$line'"
    }
    expect {[regexp -all -line {^XDUT\d+ } $deck] == 3} "copies [regexp -all -line {^XDUT\d+ } $deck]"
}

test montecarlo.deck_garbled_count_fails {
    expect_error {copy count 0 is not a positive whole number} {montecarlo::deck 0}
    expect_error {copy count x is not*} {montecarlo::deck x}
}

# SIGN AND BOUND OF THE DECK
# 20 mV in series with INP is an offset of +20 mV in every copy; the search leaves 0.29 mV
test montecarlo.deck_shift_on_inp_positive {
    set figures [outcome fixed shift_inp_20mv]
    foreach copy {1 2} {
        set value [figure $figures offset_mv_$copy]
        expect {abs($value - 20) < 0.5} "copy $copy: offset_mv_$copy = $value, expected 20 within 0.5"
    }
}

test montecarlo.deck_shift_past_bound_gives_no_value {
    lassign [outcome fixed shift_inp_160mv] figures log
    expect {![dict size $figures]} "figures printed: $figures"
    foreach copy {1 2} {
        expect {[regexp -line "^offset: copy $copy gives the wrong decision at -150 mV" $log]} "no line for copy $copy"
    }
}

# A SECOND SIMULATION
# Copy 1 of a run draws the same mismatch as the offset bench alone on that run's seed
test montecarlo.first_copy_matches_bench {
    set bench [figure [outcome fixed bench] offset_mv]
    set copy [lindex [dict get [outcome sampled samples] offsets_mv] 0]
    expect {abs($bench - $copy) < 0.05} "copy 1 gives $copy mV, the offset bench $bench mV"
}

# Signoff gives 19.4 mV over its 40 samples at tt with seed 1221 (doc/predictions.md). 40 samples leave
# about 11 % spread in each sigma, so 35 % still catches a factor of 2.
test montecarlo.sigma_near_signoff {
    set samples [outcome sampled samples]
    set sigma [dict get $samples sigma_mv]
    expect {[llength [dict get $samples offsets_mv]] == 40 && [dict get $samples missing] == 0} "samples $samples"
    expect {abs($sigma - 19.4) < 0.35 * 19.4} "sigma $sigma mV, expected 19.4 mV within 35 %"
}

# MISMATCH OFF
test montecarlo.no_mismatch_near_zero {
    set offsets [dict get [outcome fixed no_mismatch] offsets_mv]
    expect {[llength $offsets] == 12} "[llength $offsets] offsets"
    foreach value $offsets {
        expect {abs($value) < 0.2} "offsets $offsets, expected 0 within 0.2 mV"
    }
}

# SEEDS
test montecarlo.same_seed_same_list {
    set first [dict get [outcome repeats first] offsets_mv]
    set again [dict get [outcome repeats again] offsets_mv]
    expect {$first eq $again} "seed 7 gave $first, then $again"
}

test montecarlo.other_seed_other_list {
    set first [dict get [outcome repeats first] offsets_mv]
    set other [dict get [outcome repeats other] offsets_mv]
    expect {[llength $other] == 10 && $first ne $other} "seeds 7 and 8 both gave $first"
}

# Each run of 10 copies takes a seed of its own
test montecarlo.runs_draw_their_own_samples {
    set offsets [dict get [outcome sampled samples] offsets_mv]
    set blocks {}
    foreach first {0 10 20 30} {
        set block [lrange $offsets $first [expr {$first + 9}]]
        expect {$block ni $blocks} "samples [expr {$first + 1}] to [expr {$first + 10}] repeat an earlier run: $block"
        lappend blocks $block
    }
}

# FIGURES
# Hand values: mean (1 + 3 - 1) / 3 = 1, sigma sqrt((0 + 4 + 4) / 2) = 2
test montecarlo.figures_by_hand {
    set figures [montecarlo::figures {1 1.0 2 3.0 3 -1.0} 3 hand]
    expect {abs([dict get $figures mean_mv] - 1.0) < 1e-12} "mean [dict get $figures mean_mv]"
    expect {abs([dict get $figures sigma_mv] - 2.0) < 1e-12} "sigma [dict get $figures sigma_mv]"
    expect {[dict get $figures offsets_mv] eq {1.0 3.0 -1.0} && [dict get $figures missing] == 0} "figures $figures"
}

test montecarlo.missing_copies_named {
    expect_error {hand: copies 2, 4 of 4 printed no offset*} {montecarlo::figures {3 2.0 1 1.0} 4 hand}
}

test montecarlo.garbled_value_fails {
    expect_error {hand: copy 2 printed the offset 'x'*} {montecarlo::figures {1 1.0 2 x} 2 hand}
}

test montecarlo.one_sample_fails {
    expect_error {hand: a sigma needs at least 2 samples, not 1} {montecarlo::figures {1 1.0} 1 hand}
    expect_error {sample count 1 is not a whole number of at least 2} {
        montecarlo::offsets $committed tt 1 1 build/tests/montecarlo_never
    }
}

# IDLE
test montecarlo.transient_fallback_fails {
    expect_error {here: ngspice found no DC operating point in 1 trials*} {
        montecarlo::check_idle "Note: Starting source stepping\nNote: Transient op started\nNote: Transient op finished successfully" here
    }
    montecarlo::check_idle "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" here
}

# GARBLED INPUTS
test montecarlo.garbled_count_fails {
    expect_error {sample count 0 is not*} {montecarlo::offsets $committed tt 0 1 build/tests/montecarlo_never}
    expect_error {sample count x is not*} {montecarlo::offsets $committed tt x 1 build/tests/montecarlo_never}
}

test montecarlo.garbled_seed_fails {
    expect_error {seed x is not*} {montecarlo::offsets $committed tt 40 x build/tests/montecarlo_never}
    expect_error {seed 0 is not*} {montecarlo::offsets $committed tt 40 0 build/tests/montecarlo_never}
}

test montecarlo.unknown_corner_fails {
    expect_error {corner nocorner is not a corner of kit sky130} {
        montecarlo::offsets $committed nocorner 40 1 build/tests/montecarlo_never
    }
}

test montecarlo.kit_nokit_fails {
    set broken $committed
    dict set broken kit name nokit
    expect_error {kit nokit has no rule file*} {montecarlo::offsets $broken tt 40 1 build/tests/montecarlo_never}
    expect {![file exists build/tests/montecarlo_never]} "a garbled call wrote build/tests/montecarlo_never"
}

test montecarlo.ngspice_failure_fails {
    outcome_error fixed renamed_cell {offset Monte Carlo at tt, run 1 of 1 in *: ngspice*unknown subckt*}
}
