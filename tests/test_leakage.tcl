# Leakage bench through the plain ngspice path, at the tt corner

source benches/run.tcl

set deck benches/leakage.sp
set good design/sky130/strongarm_boosted.sizes.tcl
set cases tests/cases/leakage

# RUNS
# Every ngspice run starts at once in a child tclsh with its own folder under build/tests, so that the runs
# overlap; a case then waits for its run. The child prints only the outcome of its script as {code result}.
set prelude {
    source benches/run.tcl
    source emit/netlist.tcl
    proc read_file {path} { set channel [open $path]; set text [read $channel]; close $channel; return $text }
    proc write_file {path text} { set channel [open $path w]; puts -nonewline $channel $text; close $channel }
}

proc start {name script} {
    global prelude runs
    set folder build/tests/leakage_$name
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

# Within 1 % of the hand value
proc near {figures name expected} {
    set value [figure $figures $name]
    if {abs($value - $expected) > 0.01 * abs($expected)} {
        error "$name = $value, expected $expected within 1 %"
    }
}

# A fake-cell run, at the corner's supply or at another
proc start_fake {name fake {vdd ""}} {
    global deck cases
    start $name [string map [list DECK $deck FAKE $cases/$fake VDD [list $vdd]] {
        bench::run sky130 tt DECK [list FAKE] $folder 0 1 VDD
    }]
}

start_fake signs fake_signs.spice
start_fake hold fake_hold.spice
start_fake missing_dut no_dut.spice

start real_cell [string map [list DECK $deck GOOD $good] {
    write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
    bench::run sky130 tt DECK [list $folder/strongarm_boosted.spice] $folder
}]

# The deck with the closing brace of the clock-low cell's INP value lost
start garbled_deck [string map [list DECK $deck CASES $cases] {
    set text [read_file DECK]
    set garbled [regsub -line {^(VLOWINP .*\{0\.5\*vdd)\}} $text {\1}]
    if {$garbled eq $text} {
        error "DECK has no VLOWINP value to garble"
    }
    write_file $folder/garbled.sp $garbled
    bench::run sky130 tt $folder/garbled.sp [list CASES/fake_signs.spice] $folder
}]

# SIGNS
# Clock low: 15 nA from VDD, 2 nA from CLK, 3 nA from INP and 5 nA into INN, 25 nA in magnitudes.
# Clock high: 40 nA from VDD, 11 nA from CLK, 11 nA into INP and 7 nA from INN, 69 nA in magnitudes.
# The net sums are 15 and 47 nA, and the two figures swapped give 69 and 25.
test leakage.magnitudes_clock_low {
    near [finish signs] leakage_na 25
}

test leakage.magnitudes_clock_high {
    near [finish signs] leakage_high_na 69
}

# HOLD WINDOW
# 5 nA, plus 100 nA from 150 to 200 ns and 40 nA after: the operating point gives 5 nA, and only the
# average over 190 to 210 ns gives 75 nA. ngspice's AVG starts at the first time point after 190 ns,
# here 190.31 ns, which gives 74.53 nA. A start up to 1 ns late stays within 2.1 %, so if this case fails by
# less than that, look at the time points after 190 ns before the deck's window.
test leakage.clock_low_at_operating_point {
    near [finish hold] leakage_na 5
}

test leakage.clock_high_averaged_190_to_210 {
    near [finish hold] leakage_high_na 75
}

# BROKEN RUNS
test leakage.missing_dut_fails {
    expect_error {ngspice*} {finish missing_dut}
}

test leakage.garbled_deck_fails {
    expect_error {ngspice*} {finish garbled_deck}
}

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
