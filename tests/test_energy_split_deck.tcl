# Energy split: the deck derived from the energy bench, the figures of a run's log and the decision of each run

source sizer/energy_split.tcl

set scratch build/tests/energy_split_deck
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------------------------ DECK AND LOG

test energy_split.deck_takes_the_bench_window {
    energy_split::deck {vsplit1 RESETLP vsplit2 bulk} $scratch/deck.sp
    set text [read_file $scratch/deck.sp]
    expect {[regexp -line {^[ \t]*meas tran charge_vdd INTEG i\(VDD\) (FROM=\S+ TO=\S+)$} [read_file benches/energy.sp] \
        -> window]} "no measure of the VDD charge in the bench"
    foreach source {vsplit1 vsplit2} {
        expect {[regexp -line "^meas tran q_$source INTEG i\\(v\\.xdut\\.$source\\) $window$" $text]} "no measure of $source"
        expect {[regexp -line "^echo \"${source}_fj = \\\$&${source}_fj\"$" $text]} "no echo of $source"
    }
}

test energy_split.bench_without_window_fails {
    write_file $scratch/no_window.sp [regsub -line {^[ \t]*meas tran charge_vdd .*$} [read_file benches/energy.sp] {}]
    set saved $energy_split::deck
    set energy_split::deck $scratch/no_window.sp
    try {
        expect_error {*no measure of the VDD charge*} {energy_split::deck {vsplit1 RESETLP} $scratch/deck.sp}
    } finally {
        set energy_split::deck $saved
    }
}

# The bench's text with its window changed to 10 to 11 ns, as the bench of the split
proc with_bench {text body} {
    global scratch
    write_file $scratch/bench.sp $text
    set saved $energy_split::deck
    set energy_split::deck $scratch/bench.sp
    try {
        uplevel 1 $body
    } finally {
        set energy_split::deck $saved
    }
}

# SIGNS
# The bench runs +1 mV and -1 mV in one loop, and the derived deck only the first sign
test energy_split.deck_runs_first_sign {
    set bench [read_file benches/energy.sp]
    energy_split::deck {} $scratch/deck.sp
    set text [read_file $scratch/deck.sp]
    expect {[regexp -all -line {^foreach polarity 1$} $text] == 1} "no loop over the first sign alone"
    expect {![regexp -line {^foreach polarity 1 -1$} $text]} "the loop over both signs is left"
    set restored [string map [list "\nforeach polarity 1\n" "\nforeach polarity 1 -1\n"] $text]
    set head [string range $bench 0 [string first "\n.endc\n" $bench]]
    expect {[string first $head $restored] == 0} "other lines of the bench changed"
}

# A loop that starts with -1 would measure the other sign
test energy_split.bench_without_sign_loop_fails {
    foreach loop {{} {foreach polarity -1 1}} {
        set text [regsub -line {^foreach polarity 1 -1$} [read_file benches/energy.sp] $loop]
        expect_error {deck x: 0 lines of 'foreach polarity 1 -1', expected one} {energy_split::first_sign $text x}
        with_bench $text {
            expect_error {*0 lines of 'foreach polarity 1 -1'*} {energy_split::deck {} $scratch/deck.sp}
        }
    }
}

test energy_split.bench_with_two_sign_loops_fails {
    set text [regsub -line {^foreach polarity 1 -1$} [read_file benches/energy.sp] "&\nend\n&"]
    expect_error {deck x: 2 lines of 'foreach polarity 1 -1', expected one} {energy_split::first_sign $text x}
}

test energy_split.number_read {
    foreach {text value} {15.9n 1.59e-8 1m 1e-3 2MEG 2e6 0.02 0.02 -5p -5e-12 .5u 5e-7} {
        set read [energy_split::number $text]
        expect {abs($read - $value) <= 1e-9 * abs($value)} "$text read as $read"
    }
}

test energy_split.garbled_number_fails {
    expect_error {can't read '1.2.3n'*} {energy_split::number 1.2.3n}
}

test energy_split.outputs_read_at_the_middle_of_another_window {
    set text [regsub -line {FROM=\S+ TO=\S+$} [read_file benches/energy.sp] {FROM=10n TO=11n}]
    with_bench $text {
        expect {abs([energy_split::middle] - 1.05e-8) < 1e-15} "middle [energy_split::middle]"
        energy_split::deck {} $scratch/deck.sp
    }
    set text [read_file $scratch/deck.sp]
    foreach port {outp outn} {
        expect {[regexp -line "^meas tran ${port}_middle FIND v\\($port\\) AT=1.05e-08$" $text]} "no reading of $port"
        expect {[regexp -line "^echo \"${port}_v = \\\$&${port}_middle\"$" $text]} "no echo of $port"
    }
    expect {[regexp -line {^echo "supply_v = \$&supply"$} $text]} "no echo of the supply"
}

test energy_split.bench_input_read {
    expect {[energy_split::bench_input] == 1e-3} "bench input [energy_split::bench_input]"
}

test energy_split.vin_rewritten {
    energy_split::deck {} $scratch/deck.sp 0.02
    set text [read_file $scratch/deck.sp]
    expect {[regexp -all -line {^\.param vin=0.02$} $text] == 1} "no .param vin=0.02"
    expect {![regexp -line {^\.param vin=1m$} $text]} "the bench's vin is left"
    energy_split::deck {} $scratch/same.sp
    set same [read_file $scratch/same.sp]
    expect {[string map {.param\ vin=0.02 .param\ vin=1m} $text] eq $same} "other lines changed"
}

test energy_split.deck_without_vin_fails {
    set text [regsub -line {^\.param vin=.*$} [read_file benches/energy.sp] {}]
    expect_error {deck x: 0 lines of .param vin, expected one} {energy_split::with_input $text 0.02 x}
    with_bench $text {
        expect_error {*0 lines of .param vin*} {energy_split::deck {} $scratch/deck.sp 0.02}
        expect_error {*0 lines of .param vin*} {energy_split::bench_input}
    }
}

test energy_split.deck_with_two_vin_fails {
    set text [regsub -line {^\.param vin=.*$} [read_file benches/energy.sp] ".param vin=1m\n.PARAM VIN = 2m"]
    expect_error {deck x: 2 lines of .param vin, expected one} {energy_split::with_input $text 0.02 x}
    with_bench $text {
        expect_error {*2 lines of .param vin*} {energy_split::deck {} $scratch/deck.sp 0.02}
    }
}

test energy_split.garbled_vin_fails {
    set text [regsub -line {^\.param vin=.*$} [read_file benches/energy.sp] {.param vin=1m 2m}]
    expect_error {deck x: can't read '.param vin=1m 2m'} {energy_split::with_input $text 0.02 x}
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

# ------------------------------------------------------------------------------------------------ DECISION

proc outputs {outp outn {supply 1.8}} {
    return "outp_v = $outp\noutn_v = $outn\nsupply_v = $supply\n"
}

test energy_split.decision_either_way {
    expect {[energy_split::decision [outputs 1.8 3e-9]] eq "OUTP"}
    expect {[energy_split::decision [outputs 3e-9 1.8]] eq "OUTN"}
}

test energy_split.both_outputs_high_fail {
    expect_error {*OUTP at 1.8 V and OUTN at 1.7 V*both above VDD/2} {energy_split::decision [outputs 1.8 1.7]}
}

test energy_split.both_outputs_low_fail {
    expect_error {*neither above VDD/2} {energy_split::decision [outputs 0.2 3e-9]}
}

# VDD/2 is 0.9 V: an output at it is not high, one just above it is
test energy_split.output_at_half_supply_is_not_high {
    expect_error {*neither above VDD/2} {energy_split::decision [outputs 0.9 0.0]}
    expect {[energy_split::decision [outputs 0.0 0.9001]] eq "OUTN"}
}

test energy_split.missing_output_line_fails {
    expect_error {*0 lines of outn_v*} {energy_split::decision "outp_v = 1.8\nsupply_v = 1.8\n"}
}
