# Sizes reader

source sizer/sizes.tcl

set good design/sky130/strongarm_boosted.sizes.tcl
set cases tests/cases/sizes
set scratch build/tests/sizes
file delete -force $scratch
file mkdir $scratch

# A case file with one value changed, written beside the other scratch files
proc edited {name from to} {
    global cases scratch
    set text [read_file $cases/$name.tcl]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "$cases/$name.tcl has no '$from' to change"
    }
    write_file $scratch/$name.tcl $changed
    return $scratch/$name.tcl
}

# GOOD FILE
test sizes.committed_file_reads {
    set sizes [sizes::read $good]
    expect {[dict get $sizes cell] eq "strongarm_boosted"}
    expect {[dict get $sizes kit name] eq "sky130"}
    expect {[dict size [dict get $sizes devices]] == 9}
}

# FILE AND SYNTAX
test sizes.missing_file_fails {
    expect_error {*not found*} {sizes::read $cases/no_such_file.tcl}
}

test sizes.unbalanced_brace_fails {
    expect_error {*unbalanced braces*} {sizes::read $cases/unbalanced_brace.tcl}
}

test sizes.unknown_command_fails {
    expect_error {*invalid command name "devise"*} {sizes::read $cases/unknown_command.tcl}
}

test sizes.odd_key_value_list_fails {
    expect_error {*device input: sizes come in key value pairs*} {sizes::read $cases/odd_pairs.tcl}
}

test sizes.key_given_twice_fails {
    expect_error {*tail*} {sizes::read $cases/duplicate_key.tcl}
}

# KIT
test sizes.unknown_kit_fails {
    expect_error {*kit nokit has no rule file*} {sizes::read $cases/nokit.tcl}
}

test sizes.process_not_under_pdk_root_fails {
    file mkdir $scratch/empty_pdk_root
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file normalize $scratch/empty_pdk_root]
    try {
        expect_error {*process sky130A is not under PDK_ROOT*} {sizes::read $good}
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

test sizes.missing_device_fails {
    expect_error {*device reset_drain is missing*} {sizes::read $cases/missing_device.tcl}
}

# SPLIT AND CENTROID
test sizes.six_to_one_split_fails {
    expect_error {*12 input and 2 boost units*3:1 split*} {sizes::read $cases/split_six_to_one.tcl}
}

test sizes.three_plus_one_split_fails {
    expect_error {*3 input and 1 boost units*common centroid*} {sizes::read $cases/split_three_one.tcl}
}

test sizes.unequal_input_and_boost_l_fails {
    expect_error {*input and boost units differ in l*} {sizes::read $cases/unequal_l.tcl}
}

test sizes.equal_l_written_apart_reads {
    sizes::read $cases/equal_l_written_apart.tcl
}

test sizes.odd_tail_count_fails {
    expect_error {*tail needs an even count*} {sizes::read $cases/odd_tail.tcl}
}

# LIMITS
test sizes.width_under_minimum_fails {
    expect_error {*device inverter_n: w 0.41 um is below the kit's 0.42 um*} {sizes::read $cases/width_below_minimum.tcl}
}

test sizes.width_at_minimum_reads {
    sizes::read [edited width_below_minimum " w 0.41 " " w 0.42 "]
}

test sizes.inverter_p_short_fails {
    expect_error {*inverter_p is off with CLK low*0.18 um*} {sizes::read $cases/inverter_p_short.tcl}
}

test sizes.inverter_p_at_idle_length_reads {
    sizes::read [edited inverter_p_short " l 0.175" " l 0.18"]
}

test sizes.lvt_pmos_short_fails {
    expect_error {*device latch_p: l 0.34 um is below the kit's 0.35 um*} {sizes::read $cases/lvt_pmos_short.tcl}
}

test sizes.lvt_on_tail_fails {
    expect_error {*device tail: only the latch pair may use nfet_01v8_lvt*} {sizes::read $cases/lvt_tail.tcl}
}

test sizes.infinite_width_fails {
    expect_error {*inverter_n*} {sizes::read $cases/width_infinite.tcl}
}

test sizes.width_not_a_number_fails {
    expect_error {*inverter_n*} {sizes::read $cases/width_not_a_number.tcl}
}
