# Leakage bench through the plain ngspice path, at the tt corner

source benches/run.tcl

set deck benches/leakage.sp
set good design/sky130/attempts/first.sizes.tcl
set cases tests/cases/leakage

set group leakage
source tests/bench_runs.tcl

start_cell signs fake_signs.spice
start_cell hold fake_hold.spice
start_cell missing_dut no_dut.spice

start real_cell [string map [list DECK $deck GOOD $good] {
    write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
    bench::run sky130 tt DECK [list $folder/strongarm_boosted.spice] $folder
}]

# The deck with the closing brace of the INP value lost
start garbled_deck [string map [list DECK $deck CASES $cases] {
    set text [read_file DECK]
    set garbled [regsub -line {^(VINP .*\{0\.5\*vdd\+vin/2)\}} $text {\1}]
    if {$garbled eq $text} {
        error "DECK has no VINP value to garble"
    }
    write_file $folder/garbled.sp $garbled
    bench::run sky130 tt $folder/garbled.sp [list CASES/fake_signs.spice] $folder
}]

# SIGNS
# Clock low: 15 nA from VDD, 2 nA from CLK, 3 nA from INP and 5 nA into INN, 25 nA in magnitudes.
# Clock high: 40 nA from VDD, 11 nA from CLK, 11 nA into INP and 7 nA from INN, 69 nA in magnitudes.
# The net sums are 15 and 47 nA, and the two figures swapped give 69 and 25.
test leakage.magnitudes_clock_low {
    within_one_percent [finish signs] leakage_na 25
}

test leakage.magnitudes_clock_high {
    within_one_percent [finish signs] leakage_high_na 69
}

# HOLD WINDOW
# 5 nA, plus 100 nA from 150 to 200 ns and 40 nA after: the operating point gives 5 nA, and only the
# average over 190 to 210 ns gives 75 nA. ngspice's AVG starts at the first time point after 190 ns,
# here 190.31 ns, which gives 74.53 nA. A start up to 1 ns late stays within 2.1 %, so if this case fails by
# less than that, look at the time points after 190 ns before the deck's window.
test leakage.clock_low_at_operating_point {
    within_one_percent [finish hold] leakage_na 5
}

test leakage.clock_high_averaged_190_to_210 {
    within_one_percent [finish hold] leakage_high_na 75
}

# BROKEN RUNS
broken_run_cases

# REAL CELL
test leakage.real_cell_in_range {
    set figures [finish real_cell]
    set low [figure $figures leakage_na]
    set high [figure $figures leakage_high_na]
    expect {$low < 200} "leakage_na = $low"
    expect {$high > 0} "leakage_high_na = $high"
}

# Runs that a failed case left unread
foreach name [array names runs] {
    catch {finish $name}
}
