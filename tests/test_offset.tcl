# Offset bench through the plain ngspice path, at the tt corner

source benches/run.tcl

set deck benches/offset.sp
set good design/sky130/attempts/first.sizes.tcl
set cases tests/cases/offset

set group offset
source tests/bench_runs.tcl

# A run of the real cell, renamed, behind one of the wrappers in tests/cases/offset
proc start_shifted {name} {
    global deck good cases
    start $name [string map [list DECK $deck GOOD $good CASES $cases NAME $name] {
        write_real_cell GOOD $folder/strongarm_boosted_real.spice
        bench::run sky130 tt DECK [list $folder/strongarm_boosted_real.spice CASES/NAME.spice] $folder
    }]
}

proc near {figures name expected tolerance} {
    set value [figure $figures $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name = $value, expected $expected within $tolerance"
    }
}

start real_cell [string map [list DECK $deck GOOD $good] {
    write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
    bench::run sky130 tt DECK [list $folder/strongarm_boosted.spice] $folder
}]
foreach name {shift_inp_20mv shift_inn_20mv shift_inn_140mv shift_inp_160mv shift_inp_200mv} {
    start_shifted $name
}
start missing_dut [string map [list DECK $deck] {
    bench::run sky130 tt DECK [list tests/cases/decision/no_dut.spice] $folder
}]

# The deck with its tran lines misspelt as trna
start garbled_deck [string map [list DECK $deck GOOD $good] {
    set text [read_file DECK]
    set broken [regsub -all -line {^(\s*)tran } $text {\1trna }]
    if {$broken eq $text} {
        error "DECK has no tran line to break"
    }
    write_file $folder/broken.sp $broken
    write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
    bench::run sky130 tt $folder/broken.sp [list $folder/strongarm_boosted.spice] $folder
}]

# SIGN AND SIZE
# The search leaves 0.29 mV, so a cell without offset prints at most half of it, and a source in series with one
# input is the offset itself.
test offset.symmetric_cell_near_zero {
    near [finish real_cell] offset_mv 0 0.15
}

test offset.shift_on_inp_positive {
    near [finish shift_inp_20mv] offset_mv 20 0.5
}

test offset.shift_on_inn_negative {
    near [finish shift_inn_20mv] offset_mv -20 0.5
}

test offset.shift_inside_bound {
    near [finish shift_inn_140mv] offset_mv -140 0.5
}

# BOUNDS
test offset.shift_just_past_bound_gives_no_value {
    expect_no_offset shift_inp_160mv
}

test offset.shift_past_bound_gives_no_value {
    set figures [finish shift_inp_200mv]
    expect {![dict exists $figures offset_mv]} "offset_mv is printed: $figures"
}

# BROKEN RUNS
broken_run_cases
