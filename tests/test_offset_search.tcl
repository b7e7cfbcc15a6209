# The offset bench's search to 0.5 mV against the search to 18 uV that it replaced, on fixed mismatch samples

source benches/run.tcl

set deck benches/offset.sp
set old_deck tests/cases/offset/old_bench.sp
set committed design/sky130/strongarm_boosted.sizes.tcl
set first design/sky130/attempts/first.sizes.tcl
set cases tests/cases/offset
set seeds {1 2 3 4 5}

set group offset_search
source tests/bench_runs.tcl

# RESOLUTION
# Halvings of the deck's while line over the 300 mV bracket
proc halvings {path} {
    if {![regexp -line {^while step lt (\d+) and \$flipped$} [read_file $path] -> count]} {
        error "$path has no halving loop"
    }
    return $count
}

proc resolution_mv {path} {
    return [expr {300.0 / 2 ** [halvings $path]}]
}

# RUNS
# Both decks on the committed schematic, each seed a mismatch sample of its own
foreach seed $seeds {
    foreach {label path} [list new $deck old $old_deck] {
        start ${label}_$seed [string map [list DECK $path GOOD $committed SEED $seed] {
            write_file $folder/strongarm_boosted.spice [netlist::write [sizes::read GOOD] boosted]
            bench::run sky130 tt DECK [list $folder/strongarm_boosted.spice] $folder 1 SEED
        }]
    }
}

# The first sizing behind a shift wrapper, so that the flip lies where the wrapper puts it
foreach name {shift_inp_149_5mv shift_inp_150_5mv} {
    start $name [string map [list DECK $deck GOOD $first CASES $cases NAME $name] {
        write_real_cell GOOD $folder/strongarm_boosted_real.spice
        bench::run sky130 tt DECK [list $folder/strongarm_boosted_real.spice CASES/NAME.spice] $folder
    }]
}

# Sample 1 of the committed cell offsets by -25.6 mV, so 200 mV in series takes it past the bound, in both decks
foreach {label path} [list new $deck old $old_deck] {
    start past_bound_$label [string map [list DECK $path GOOD $committed CASES $cases] {
        write_real_cell GOOD $folder/strongarm_boosted_real.spice
        bench::run sky130 tt DECK [list $folder/strongarm_boosted_real.spice CASES/shift_inp_200mv.spice] $folder 1 1
    }]
}

# NEW AGAINST OLD
test offset_search.resolution_under_half_millivolt {
    expect {[halvings $deck] == 10} "[halvings $deck] halvings"
    expect {[resolution_mv $deck] < 0.5} "resolution [resolution_mv $deck] mV"
    expect {[resolution_mv $old_deck] < 0.02} "the old deck leaves [resolution_mv $old_deck] mV"
}

test offset_search.halving_loop_missing_fails {
    write_file build/tests/offset_search_no_loop.sp "Title\n.control\n.endc\n.end\n"
    expect_error {*has no halving loop} {halvings build/tests/offset_search_no_loop.sp}
}

foreach seed $seeds {
    test offset_search.sample_${seed}_within_resolution [string map [list SEED $seed] {
        set new [figure [finish new_SEED] offset_mv]
        set old [figure [finish old_SEED] offset_mv]
        expect {abs($new - $old) <= [resolution_mv $deck]} \
            "sample SEED: $new mV against $old mV from the old deck, more than [resolution_mv $deck] mV apart"
    }]
}

# The five samples differ from each other, so that they test five points of the search
test offset_search.samples_differ {
    set values [lmap seed $seeds {figure [finish old_$seed] offset_mv}]
    expect {[llength [lsort -unique -real $values]] == [llength $seeds]} "offsets $values"
}

# BRACKET
test offset_search.flip_just_inside_bound {
    set value [figure [finish shift_inp_149_5mv] offset_mv]
    expect {abs($value - 149.5) <= [resolution_mv $deck]} "offset_mv = $value, expected 149.5"
}

test offset_search.flip_just_past_bound_gives_no_value {
    expect_no_offset shift_inp_150_5mv
}

test offset_search.sample_past_bound_gives_no_value {
    foreach label {new old} {
        set figures [finish past_bound_$label]
        expect {![dict exists $figures offset_mv]} "the $label deck prints offset_mv: $figures"
    }
}
