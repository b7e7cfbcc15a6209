# Energy bench through the plain ngspice path, at the tt corner

source benches/run.tcl

set deck benches/energy.sp
set good design/sky130/attempts/first.sizes.tcl
set cases tests/cases/energy

set group energy
source tests/bench_runs.tcl

start_cell steady fake_steady.spice
start_cell steady_low_supply fake_steady.spice 1.62
start_cell periods fake_periods.spice
start_cell return fake_return.spice
start_cell missing_dut no_dut.spice
start_cell negative_draws fake_sign_negative_draws.spice
start_cell positive_draws fake_sign_positive_draws.spice

start real_cell [string map [list DECK $deck GOOD $good] {
    write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
    bench::run sky130 tt DECK [list $folder/strongarm_boosted.spice] $folder
}]

# The deck cut off in the middle of its clock source line
start garbled_deck [string map [list DECK $deck CASES $cases] {
    set text [read_file DECK]
    if {![regexp -indices -line {^VCLK .*$} $text line]} {
        error "DECK has no clock source line to cut in"
    }
    lassign $line first last
    write_file $folder/garbled.sp [string range $text 0 [expr {($first + $last) / 2}]]
    bench::run sky130 tt $folder/garbled.sp [list CASES/fake_steady.spice] $folder
}]

# FIXED DRAW
# 10 uA from VDD draws 40 fC per 4 ns period, and 10 fF on CLK takes 10 fF x VDD on the rising edge.
test energy.fixed_draw_at_tt {
    within_one_percent [finish steady] energy_fj [expr {40e-15 * 1.8 * 1e15}]
}

test energy.clock_capacitance_at_tt {
    within_one_percent [finish steady] energy_clock_fj [expr {10e-15 * 1.8 * 1.8 * 1e15}]
}

test energy.fixed_draw_at_other_supply {
    within_one_percent [finish steady_low_supply] energy_fj [expr {40e-15 * 1.62 * 1e15}]
}

test energy.clock_capacitance_at_other_supply {
    within_one_percent [finish steady_low_supply] energy_clock_fj [expr {10e-15 * 1.62 * 1.62 * 1e15}]
}

# WINDOW
# The fake draws 7 uA before 16 ns, 4 uA from 16 to 20 ns and 9 uA after. The deck's window runs from
# 15.9 to 19.9 ns, so only 0.7 fC and 15.6 fC give 29.34 fJ.
test energy.one_whole_fourth_period {
    within_one_percent [finish periods] energy_fj [expr {(7e-6 * 0.1e-9 + 4e-6 * 3.9e-9) * 1.8 * 1e15}]
}

# SIGN
test energy.charge_returned_is_negative {
    within_one_percent [finish return] energy_fj [expr {-40e-15 * 1.8 * 1e15}]
}

# BOTH SIGNS
# Each fake draws 20 uA from VDD at one sign of 1 mV and 10 uA at the other, and takes 20 fF on CLK at the sign
# where it draws 10 uA and 10 fF at the other. Each figure is the greater of its two signs.
test energy.greater_draw_at_negative_input {
    within_one_percent [finish negative_draws] energy_fj [expr {20e-6 * 4e-9 * 1.8 * 1e15}]
}

test energy.greater_draw_at_positive_input {
    within_one_percent [finish positive_draws] energy_fj [expr {20e-6 * 4e-9 * 1.8 * 1e15}]
}

test energy.greater_clock_at_positive_input {
    within_one_percent [finish negative_draws] energy_clock_fj [expr {20e-15 * 1.8 * 1.8 * 1e15}]
}

test energy.greater_clock_at_negative_input {
    within_one_percent [finish positive_draws] energy_clock_fj [expr {20e-15 * 1.8 * 1.8 * 1e15}]
}

# One line for each sign, with the draw and the clock capacitance of that sign
proc sign_line {name polarity current capacitance} {
    set lines [regexp -all -inline -line "^energy: polarity $polarity takes .*$" [run_log $name]]
    if {[llength $lines] != 1} {
        error "$name: [llength $lines] lines of polarity $polarity, expected one"
    }
    if {![regexp {takes (\S+) fJ from VDD and (\S+) fJ from the clock$} [lindex $lines 0] -> energy clock]} {
        error "$name: can't read '[lindex $lines 0]'"
    }
    set expected [list [expr {$current * 4e-9 * 1.8 * 1e15}] [expr {$capacitance * 1.8 * 1.8 * 1e15}]]
    foreach value [list $energy $clock] hand $expected {
        if {![string is double -strict $value] || abs($value - $hand) > 0.01 * $hand} {
            error "$name: '[lindex $lines 0]', expected $hand fJ within 1 %"
        }
    }
}

test energy.each_sign_in_the_log {
    finish negative_draws
    finish positive_draws
    sign_line negative_draws 1 10e-6 20e-15
    sign_line negative_draws -1 20e-6 10e-15
    sign_line positive_draws 1 20e-6 10e-15
    sign_line positive_draws -1 10e-6 20e-15
}

# BROKEN RUNS
broken_run_cases

# REAL CELL
test energy.real_cell_in_range {
    set figures [finish real_cell]
    set energy [figure $figures energy_fj]
    set clock [figure $figures energy_clock_fj]
    expect {$energy > 50 && $energy < 1000} "energy_fj = $energy"
    expect {$clock > 0} "energy_clock_fj = $clock"
}

# Runs that a failed case left unread
foreach name [array names runs] {
    catch {finish $name}
}
