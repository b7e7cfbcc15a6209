# Offset study: attempt records, the front and the plot

source sizer/study.tcl

set cases tests/cases/study
# An SG13G2 result with the written sizes, enough for the checks that come before the scan
set sg13g2_result [dict create kit sg13g2 sizes [sizes::read design/sg13g2/strongarm_boosted.sizes.tcl]]

# RECORDS
test study.record_reads {
    set record [study::record $cases/good.record]
    expect {[dict get $record name] eq "good"}
    expect {[dict get $record commit] eq "0000000"}
    expect {[dict get $record figures energy ff_hot] == 350}
}

test study.record_missing_file_fails {
    expect_error {attempt record * not found} {study::record $cases/no_such.record}
}

test study.record_missing_figure_fails {
    expect_error {*no figure offset_sigma at tt} {study::record $cases/no_offset.record}
}

test study.record_garbled_figure_fails {
    expect_error {*can't read the figure 'figure energy ff_hot lots'} {study::record $cases/garbled_figure.record}
}

test study.record_unknown_key_fails {
    expect_error {*unknown key revision} {study::record $cases/unknown_key.record}
}

test study.record_missing_commit_fails {
    expect_error {*no commit} {study::record $cases/no_commit.record}
}

test study.worst_is_the_greatest_in_both_orders {
    set figures [dict get [study::record $cases/good.record] figures]
    expect {[study::worst $figures decision_time] == 650}
    expect {[study::worst {energy {a 2 b 3}} energy] == 3 && [study::worst {energy {a 3 b 2}} energy] == 3}
    expect_error {no figure of noise} {study::worst $figures noise}
}

# FRONT
proc point {name offset energy time} {
    return [dict create label $name offset $offset energy $energy time $time]
}

test study.front_keeps_the_undominated_in_both_orders {
    set points [list [point a 20 300 500] [point b 15 400 500] [point c 18 450 500] [point d 10 500 500]]
    foreach order [list $points [lreverse $points]] {
        set front [lmap point [study::front $order energy 700] {dict get $point label}]
        expect {$front eq {a b d}} "front $front"
    }
}

test study.front_leaves_out_slow_designs {
    set points [list [point a 20 300 500] [point fast 15 400 700] [point slow 5 350 700.1]]
    set front [lmap point [study::front $points energy 700] {dict get $point label}]
    expect {$front eq {a fast}} "front $front"
}

# PLOT
test study.plot_is_svg {
    set panel [dict create figure energy x_label energy x_low 0 x_high 10 x_limit 5 x_ticks {0 10} y_high 10 \
        y_ticks {0 10} y_limit 6 points [list [point a 2 3 1]] front [list [point a 2 3 1]]]
    set svg [study::svg [list $panel $panel] [list [dict create name first offset 4 energy 6 time 1]]]
    expect {[string match "<!-- Written by make study*" $svg]}
    expect {[regexp {<svg [^>]*width="720"} $svg] && [string match "*</svg>" $svg]}
    expect {[regexp -all {<text [^>]*>first</text>} $svg] == 2} "each panel names the attempt"
}

test study.too_few_records_fail {
    expect_error {the study needs three attempt records*} {
        study::section $sg13g2_result $cases/good.record build/tests/study/out.svg build/tests/study
    }
}

# RECORD WRITER
# tests/cases/study/values.csv holds the rows of a signoff run of the wide-latch attempt
test study.record_written_from_values {
    set output build/tests/study/written.record
    file mkdir [file dirname $output]
    set record [study::write_record $output design/sky130/attempts/wide_latch.sizes.tcl $cases/values.csv 0000000 \
        {signoff run signoff/sky130.toml} {a test}]
    expect {[dict get $record figures offset_sigma ss_cold] == 20.494422880111614}
    expect {[dict get $record figures energy ff_hot] == 441.077}
    expect {[string match "# Written by tclsh sizer/study.tcl record*" [read_file $output]]}
}

test study.record_writer_missing_row_fails {
    expect_error {no figure of row offset_mean at tt*} {
        study::write_record build/tests/study/no_mean.record design/sky130/attempts/wide_latch.sizes.tcl \
            $cases/no_mean.csv 0000000 {signoff run signoff/sky130.toml} {a test}
    }
}

# A point at 3 of 0 to 10 lies 30 % into the panel, not at its edge
test study.plot_places_points_by_value {
    set panel [dict create figure energy x_label energy x_low 0 x_high 10 x_limit 5 x_ticks {0 10} y_high 10 \
        y_ticks {0 10} y_limit 6 points [list [point a 2 3 1]] front [list [point a 2 3 1]]]
    set svg [study::svg [list $panel] {}]
    expect {[regexp {<circle cx="([0-9.]+)" cy="([0-9.]+)"} $svg -> x y]} "no point drawn"
    set left 50
    set right [expr {$study::width / 2 - 15}]
    expect {abs($x - ($left + 0.3 * ($right - $left))) < 0.1} "x $x"
    expect {abs($y - (20 + 0.8 * ($study::height - 65))) < 0.1} "y $y"
}

test study.plot_leaves_out_points_past_its_ranges {
    set panel [dict create figure energy x_label energy x_low 0 x_high 10 x_limit 5 x_ticks {0 10} y_high 10 \
        y_ticks {0 10} y_limit 6 points [list [point a 2 3 1] [point b 2 11 1] [point c 12 3 1]] front [list [point a 2 3 1]]]
    set svg [study::svg [list $panel] [list [dict create name far offset 4 energy 20 time 1]]]
    expect {[regexp -all {<circle } $svg] == 1} "one point lies inside"
    expect {![string match "*>far</text>*" $svg]} "the attempt past the range is drawn"
}
