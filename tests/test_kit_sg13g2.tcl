# SG13G2 kit file: sizes with units, a kit that does not exist and the kit's .spiceinit

source benches/run.tcl
source emit/netlist.tcl

set scratch build/tests/kit_sg13g2
file delete -force $scratch
file mkdir $scratch
set attempt design/sg13g2/attempts/first.sizes.tcl

# UNITS
test kit.sg13g2_bare_size_fails {
    set kit [sizes::kit sg13g2]
    set text "XA D G S B sg13_lv_nmos w=2 l=0.13u ng=2"
    expect_error {*line 1: w=2 has no unit*kit sg13g2 reads a bare number in metres*} {ngspice::check_units $kit $text cell}
}

test kit.sg13g2_bare_length_in_exponent_form_fails {
    set kit [sizes::kit sg13g2]
    set text "* one device\nXA D G S B sg13_lv_pmos w=2u l=1.3e-1 ng=1"
    expect_error {*line 2: l=1.3e-1 has no unit*} {ngspice::check_units $kit $text cell}
}

test kit.sg13g2_sizes_with_units_pass {
    set kit [sizes::kit sg13g2]
    ngspice::check_units $kit "XA D G S B sg13_lv_nmos w=2u l=0.13u ng=2\nR1 a b 2" cell
}

test kit.sg13g2_written_netlist_has_units {
    set sizes [sizes::read $attempt]
    set text [netlist::write $sizes boosted]
    ngspice::check_units [dict get $sizes kit] $text netlist
    expect {[regexp {w=4u l=0.13u ng=4} $text]} "the tail has no w=4u l=0.13u ng=4"
}

# A bare size in a cell netlist stops the bench before ngspice runs
test kit.sg13g2_bench_refuses_bare_size {
    set text [string map {w=4u w=4} [netlist::write [sizes::read $attempt] boosted]]
    set path $scratch/bare.spice
    set channel [open $path w]
    puts $channel $text
    close $channel
    expect_error {*bare.spice line 3: w=4 has no unit*} {bench::run sg13g2 tt benches/leakage.sp [list $path] $scratch/bare}
    expect {![file exists $scratch/bare/bench.sp]} "the bench wrote its deck"
}

test kit.sky130_bare_sizes_pass {
    ngspice::check_units [sizes::kit sky130] "XA D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2" cell
}

# KITS
test kit.nokit_fails {
    expect_error {*kit nokit has no rule file in kits/*} {sizes::kit nokit}
}

test kit.nokit_sizes_file_fails {
    set path $scratch/nokit.sizes.tcl
    set channel [open $path w]
    puts $channel [string map {"kit sg13g2" "kit nokit"} [read [set input [open $attempt]]]]
    close $input
    close $channel
    expect_error {*kit nokit has no rule file*} {sizes::read $path}
}

# SPICEINIT
test kit.sg13g2_missing_spiceinit_fails {
    set kit [dict replace [sizes::kit sg13g2] spiceinit_file $scratch/no_such/.spiceinit]
    file mkdir $scratch/spiceinit
    expect_error {*kit sg13g2: the kit's .spiceinit*no_such/.spiceinit not found*} {ngspice::run $kit $scratch/spiceinit deck.sp}
    expect {![file exists $scratch/spiceinit/run.log]} "ngspice ran without the kit's .spiceinit"
}

test kit.sg13g2_spiceinit_loads_the_models {
    file mkdir $scratch/loaded
    ngspice::spiceinit [sizes::kit sg13g2] $scratch/loaded
    set channel [open $scratch/loaded/.spiceinit]
    set text [read $channel]
    close $channel
    expect {[string match {*psp103.osdi*} $text] && [string match {*set num_threads=1*} $text]}
}

# IDLE LEAKAGE
# The kit's comment gives 3.9 nA/um for sg13_lv_pmos at its idle-off length at ff_hot, VGS 0 and VDS 1.2 V
test kit.sg13g2_idle_off_pmos_leakage_at_ff_hot {
    set kit [sizes::kit sg13g2]
    set length [dict get $kit idle_off_pmos_min_l]
    set folder $scratch/idle_leakage
    file mkdir $folder
    set deck [join [list "Idle-off PMOS leakage at ff_hot" [ngspice::library $kit ff] ".temp 85" \
        "VDD vdd 0 1.2" "VD d 0 0" "XP d vdd vdd vdd sg13_lv_pmos w=1u l=${length}u ng=1" \
        ".control" "op" "print i(VD)" ".endc" ".end"] \n]
    set channel [open $folder/leakage.sp w]
    puts $channel $deck
    close $channel
    set log [ngspice::run $kit $folder leakage.sp]
    expect {[regexp -line {^i\(vd\) = (\S+)$} $log -> current]} "no current printed"
    set per_um [expr {1e9 * abs($current)}]
    expect {abs($per_um - 3.9) < 0.4} "$per_um nA/um at l $length um"
}
