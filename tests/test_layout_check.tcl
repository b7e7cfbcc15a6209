# Layout check: copies of the built GDS that each break one rule, and input that it cannot read

set scratch build/tests/layout_check
set cases tests/cases/layout_check
set built build/sky130/strongarm_boosted.gds
set committed design/sky130/strongarm_boosted.windows
file delete -force $scratch
file mkdir $scratch
if {![info exists ::env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set, so the layout check cannot run"
}
set python $::env(PYTHON_EXE)
if {![file exists $built]} {
    exec make --no-print-directory layout 2>@1
}

# The copies come from the built GDS with the committed windows
set helper [list $python tests/layout_check_copies.py $built $committed $scratch]

# HELPERS
# Exit status and output of the check
proc check {gds windows {kit sky130}} {
    global python
    set status 0
    if {[catch {exec $python layout/check_layout.py --kit $kit $gds $windows 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} { error $output }
        # exec adds this line of its own after a non-zero exit
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# The copy fails on rule and on no other rule
proc fails_only {name rule {windows ""}} {
    global scratch
    if {$windows eq ""} { set windows $scratch/base.windows }
    lassign [check $scratch/$name.gds $windows] status output
    set lines [split [string trim $output] \n]
    expect {$status == 1} "exit $status, expected 1: [lindex $lines end]"
    expect {[lindex $lines end] eq "LAYOUT CHECK FAIL: $rule"} \
        "last line '[lindex $lines end]', expected 'LAYOUT CHECK FAIL: $rule'"
    set failures [lsearch -all -inline -glob $lines "FAIL *"]
    expect {[llength $failures] > 0} "no FAIL line"
    foreach line $failures {
        expect {[string match "FAIL $rule: *" $line]} "expected only $rule to fail: $line"
    }
    return $output
}

proc passes {gds windows} {
    lassign [check $gds $windows] status output
    set lines [split [string trim $output] \n]
    set failures [lsearch -all -inline -glob $lines "FAIL *"]
    expect {$status == 0} "exit $status, expected 0: [join [lrange $failures 0 2] {; }]"
    expect {[lindex $lines end] eq "LAYOUT CHECK PASS"} "last line '[lindex $lines end]'"
    expect {![llength $failures]} "FAIL lines in a pass: [lindex $failures 0]"
    return $output
}

# Unreadable input: exit 2, a FAIL input line holding pattern, and the last line
proc unreadable {gds windows pattern {kit sky130}} {
    lassign [check $gds $windows $kit] status output
    set lines [split [string trim $output] \n]
    expect {$status == 2} "exit $status, expected 2: [lindex $lines end]"
    expect {[lindex $lines end] eq "LAYOUT CHECK FAIL: input"} "last line '[lindex $lines end]'"
    set line [lsearch -inline -glob $lines "FAIL input: *"]
    expect {[string match -nocase "*$pattern*" $line]} "'$line' holds no '$pattern'"
}

# The base windows with the first window's fields changed by index and value, or a line added
proc windows_with {name changes {added ""}} {
    global scratch
    set lines [split [string trimright [read_file $scratch/base.windows] \n] \n]
    set at [lsearch -regexp $lines {^window }]
    set fields [lindex $lines $at]
    foreach {index value} $changes {
        set fields [lreplace $fields $index $index {*}$value]
    }
    lset lines $at [join $fields " "]
    if {$added ne ""} { lappend lines $added }
    write_file $scratch/$name.windows [join $lines \n]\n
    return $scratch/$name.windows
}

# ------------------------------------------------------------------------------------------------ BASE

test layout_check.copies_written {
    if {[catch {exec {*}$helper 2>@1} output]} {
        error "tests/layout_check_copies.py failed: [string range $output end-600 end]"
    }
    write_file $scratch/copies.txt $output
    foreach name {base ring_broken ring_corner_gap_over dummies_removed centroid_input_over mirror_met1_added
                  window_a_longer met1_missing} {
        expect {[file exists $scratch/$name.gds]} "no $scratch/$name.gds"
    }
}

test layout_check.base_passes {
    passes $scratch/base.gds $scratch/base.windows
}

test layout_check.base_prints_figures {
    set output [passes $scratch/base.gds $scratch/base.windows]
    foreach side {bottom top left right} {
        expect {[regexp "ring: $side side: \\d+ cuts, largest gap 0\\.\\d{3} um" $output]} \
            "no largest gap of the $side side"
    }
    set rows {dummies: row at y [0-9.]+: \d+ gates; left end [^\n]*; right end}
    expect {[llength [regexp -all -inline $rows $output]] == 2} \
        "no two input rows with their end gates"
    foreach group {INP INN {boost DP} {boost DN}} {
        expect {[regexp "centroid: $group: \\d+ gates, area \[0-9.\]+ um2, centroid \\(" $output]} \
            "no centroid of $group"
    }
    expect {[regexp {INP to INN: distance 0\.000000 um} $output] && [regexp {boost DP to boost DN: distance} $output]}
    foreach layer {m1 via1 m2 via2 m3 poly diff tap} {
        set pattern "mirror: $layer \\(\\d+/\\d+\\): XOR area outside the windows 0\\.000000 um2"
        expect {[regexp $pattern $output]} "no XOR of $layer"
    }
    expect {[regexp {mirror: window latch_crossing: XOR area [1-9]} $output]} "no XOR area of the latch crossing"
    expect {[regexp {window: latch_crossing m1: length LP [0-9.]+ um, LN [0-9.]+ um} $output]} "no twin lengths"
    expect {[regexp {window: latch_crossing via1: cuts LP \d+, LN \d+} $output]} "no twin cuts"
}

test layout_check.built_passes_with_committed_windows {
    passes $built $committed
}

# ------------------------------------------------------------------------------------------------ RING

test layout_check.ring_broken {
    fails_only ring_broken ring
}

# Gaps of the bound plus and minus one grid step, at the corner of the bottom side and mid-way up the left and right
foreach where {corner middle} side {bottom left} {
    test layout_check.ring_${where}_gap_over [string map [list WHERE $where SIDE $side] {
        set output [fails_only ring_WHERE_gap_over ring]
        expect {[regexp {FAIL ring: SIDE side: \d+ cuts, largest gap 0\.345 um} $output]} \
            "no gap of 0.345 um on the SIDE side"
    }]
    test layout_check.ring_${where}_gap_under [string map [list WHERE $where SIDE $side] {
        set output [passes $scratch/ring_WHERE_gap_under.gds $scratch/base.windows]
        expect {[regexp {ring: SIDE side: \d+ cuts, largest gap 0\.335 um} $output]} \
            "no gap of 0.335 um on the SIDE side"
    }]
}

# ------------------------------------------------------------------------------------------------ DUMMIES

test layout_check.dummies_removed {
    set output [fails_only dummies_removed dummies]
    expect {[regexp -all {FAIL dummies: row at y [0-9.]+: the (left|right) end} $output] == 2} \
        "expected both ends of one row to fail"
}

test layout_check.dummies_gates_floating {
    fails_only dummies_floating dummies
}

# ------------------------------------------------------------------------------------------------ CENTROID

# One INP unit and its mirror, an INN unit, moved apart; the unit holds a sixth of the INP gate area, so a move of
# two grid steps by one unit alone would shift the INP centroid by 1.7 nm, inside the tolerance.
test layout_check.centroid_input_under {
    set output [passes $scratch/centroid_input_under.gds $scratch/base.windows]
    expect {[regexp {INP to INN: distance 0\.0046} $output]} "distance not just under 0.005 um"
}

test layout_check.centroid_input_over {
    set output [fails_only centroid_input_over centroid]
    expect {[regexp {FAIL centroid: INP to INN: distance 0\.0053} $output]} "distance not just over 0.005 um"
}

test layout_check.centroid_boost_under {
    set output [passes $scratch/centroid_boost_under.gds $scratch/base.windows]
    expect {[regexp {boost DP to boost DN: distance 0\.004000} $output]} "distance not just under 0.005 um"
}

test layout_check.centroid_boost_over {
    set output [fails_only centroid_boost_over centroid]
    expect {[regexp {FAIL centroid: boost DP to boost DN: distance 0\.006000} $output]} \
        "distance not just over 0.005 um"
}

# ------------------------------------------------------------------------------------------------ MIRROR

test layout_check.mirror_met1_added {
    set output [fails_only mirror_met1_added mirror]
    expect {[regexp {FAIL mirror: m1 \(68/20\): XOR area outside the windows 0\.039200 um2} $output]}
}

# One grid square on met2, the smallest shape that the generator could draw
test layout_check.mirror_grid_square_added {
    set output [fails_only mirror_grid_square_added mirror]
    expect {[regexp {FAIL mirror: m2 \(69/20\): XOR area outside the windows 0\.000050 um2} $output]}
}

# ------------------------------------------------------------------------------------------------ WINDOWS

test layout_check.window_a_longer {
    set output [fails_only window_a_longer window]
    expect {[regexp {FAIL window: \S+ \S+: length \S+ [0-9.]+ um, \S+ [0-9.]+ um, difference 0\.0060 um} $output]}
}

test layout_check.window_b_longer {
    set output [fails_only window_b_longer window]
    expect {[regexp {FAIL window: \S+ \S+: length \S+ [0-9.]+ um, \S+ [0-9.]+ um, difference 0\.0060 um} $output]}
}

test layout_check.window_a_just_under {
    set output [passes $scratch/window_a_just_under.gds $scratch/base.windows]
    expect {[regexp {window: \S+ \S+: length \S+ [0-9.]+ um, \S+ [0-9.]+ um, difference 0\.0040 um} $output]}
}

test layout_check.window_extra_cut {
    fails_only window_extra_cut window
}

test layout_check.window_foreign_shape {
    set output [fails_only window_foreign_shape window]
    expect {[string match "*is not the twins' shapes*" $output]}
}

test layout_check.window_unlisted_layer_shape {
    set output [fails_only window_unlisted_layer_shape window]
    expect {[string match "*is not the twins' shapes*" $output]}
}

# The first window's twins named the other way round, so that each probe lands on the other twin
test layout_check.window_probes_swapped {
    set fields [lsearch -inline -regexp [split [read_file $scratch/base.windows] \n] {^window }]
    set windows [windows_with probes_swapped [list 7 [lindex $fields 11] 11 [lindex $fields 7]]]
    set output [fails_only base window $windows]
    expect {[string match "*is on [lindex $fields 7], expected [lindex $fields 11]*" $output]}
}

test layout_check.windows_empty {
    write_file $scratch/empty.windows "# no window\n"
    lassign [check $scratch/base.gds $scratch/empty.windows] status output
    expect {$status == 1} "exit $status, expected 1"
    expect {[string match "*FAIL window: cannot be evaluated: the windows file holds no window*" $output]}
    expect {[string match "*LAYOUT CHECK FAIL: *window" $output]}
}

# ------------------------------------------------------------------------------------------------ INPUT

test layout_check.gds_missing {
    unreadable $scratch/none.gds $scratch/base.windows "no such file"
}

test layout_check.gds_garbled {
    write_file $scratch/garbled.gds "not a GDS\n"
    unreadable $scratch/garbled.gds $scratch/base.windows "unreadable"
}

test layout_check.met1_missing {
    unreadable $scratch/met1_missing.gds $scratch/base.windows "no m1 layer (68/20)"
}

# Without INP the rules that name nets cannot be evaluated, and mirror and ring, which name none, still pass
test layout_check.label_missing {
    lassign [check $scratch/label_missing.gds $scratch/base.windows] status output
    expect {$status == 1} "exit $status, expected 1"
    expect {[lindex [split [string trim $output] \n] end] eq "LAYOUT CHECK FAIL: dummies, centroid, window"} \
        "last line [lindex [split [string trim $output] \n] end]"
    expect {[string match "*FAIL dummies: cannot be evaluated: no net is labelled INP*" $output]}
}

test layout_check.windows_missing {
    unreadable $scratch/base.gds $scratch/none.windows "no such file"
}

test layout_check.kit_nokit {
    unreadable $scratch/base.gds $scratch/base.windows "kit nokit: no layer table" nokit
}

test layout_check.arguments_missing {
    catch {exec $python layout/check_layout.py --kit sky130 $scratch/base.gds 2>@1} output options
    expect {[lindex [dict get $options -errorcode] 2] == 2} "exit status [dict get $options -errorcode], expected 2"
    expect {[string match "*expected usage: check_layout.py --kit KIT GDS WINDOWS*" $output]}
}

foreach {name changes added pattern} {
    field_missing {14 {}} "" "expected 15"
    keyword {0 windows} "" "is not 'window NAME"
    number {2 -0.7x} "" "'-0.7x' is not a number"
    layer {6 m2,via3,m3} "" "expected distinct names"
    layer_twice {6 m2,m2} "" "expected distinct names"
    probe_layer {10 metal2} "" "probe layer 'metal2'"
    probe_outside {8 99} "" "lies outside window"
    not_twins {11 VSS} "" "are not twins"
    empty_box {4 {[lindex $fields 2]}} "" "is empty"
    stray_line {} "twist" "is not 'window NAME"
} {
    test layout_check.windows_garbled_$name [list apply {{name changes added pattern} {
        global scratch
        set fields [lsearch -inline -regexp [split [read_file $scratch/base.windows] \n] {^window }]
        set changes [subst $changes]
        unreadable $scratch/base.gds [windows_with garbled_$name $changes $added] $pattern
    }} $name $changes $added $pattern]
}

test layout_check.windows_garbled_name_twice {
    set first [lsearch -inline -regexp [split [read_file $scratch/base.windows] \n] {^window }]
    unreadable $scratch/base.gds [windows_with garbled_name_twice {} $first] "is given twice"
}
