# The 500-sample offset Monte Carlo: its statistics, the reading of signoff's runs, the note and its freshness

source sizer/mc_full_note.tcl

set cases tests/cases/mc_full
set scratch build/tests/mc_full
file delete -force $scratch
file mkdir $scratch

# STATISTICS
# By hand: the mean of 2 4 4 4 5 5 7 9 is 40 / 8 = 5. The squares of the deviations are 9 1 1 1 0 0 4 16, which
# sum to 32, so sigma over n - 1 is sqrt(32 / 7) = sqrt(4.571429) = 2.138090.
test mc_full.mean_and_sigma_by_hand {
    set samples {}
    foreach value {2 4 4 4 5 5 7 9} {
        lappend samples [list [expr {[llength $samples] + 1}] [expr {12210001 + [llength $samples]}] $value ""]
    }
    set figures [mc_full::statistics $samples "hand list"]
    expect {[dict get $figures count] == 8 && [dict get $figures without] == 0}
    expect {abs([dict get $figures mean] - 5.0) < 1e-12} "mean [dict get $figures mean]"
    expect {abs([dict get $figures sigma] - 2.138090) < 1e-6} "sigma [dict get $figures sigma]"
}

# With two degrees of freedom the chi-square quantile is -2 ln(1 - p) exactly: 7.377759 at 0.975 (the continued
# fraction) and 0.050636 at 0.025 (the series)
test mc_full.chi_square_of_two_degrees {
    expect {abs([mc_full::chi_square_quantile 0.975 2] - 7.377759) < 1e-5} "[mc_full::chi_square_quantile 0.975 2]"
    expect {abs([mc_full::chi_square_quantile 0.025 2] - 0.050636) < 1e-6} "[mc_full::chi_square_quantile 0.025 2]"
}

# Wilson-Hilferty by hand for k = 499 and z = 1.959964: 2/(9k) = 2/4491 = 4.45335e-4, whose root is 0.0211030,
# and z times that is 0.0413611. Then 1 - 4.45335e-4 + 0.0413611 = 1.0409157, cubed 1.1278379, times 499 gives
# 562.791 at 0.975, and 1 - 4.45335e-4 - 0.0413611 = 0.9581936, cubed 0.8797511, times 499 gives 438.996 at 0.025.
# The approximation is good to about 0.01 at this k, while a swapped quantile lies 124 away. With s = 10 mV the
# interval is 10 sqrt(499 / 562.791) = 9.4162 to 10 sqrt(499 / 438.996) = 10.6615 mV.
test mc_full.interval_of_500_samples {
    set high [mc_full::chi_square_quantile 0.975 499]
    set low [mc_full::chi_square_quantile 0.025 499]
    expect {abs($high - 562.791) < 0.01} "chi-square at 0.975 of 499: $high"
    expect {abs($low - 438.996) < 0.01} "chi-square at 0.025 of 499: $low"
    lassign [mc_full::interval 10.0 500] lower upper
    expect {abs($lower - 10 * sqrt(499 / $high)) < 1e-9 && abs($upper - 10 * sqrt(499 / $low)) < 1e-9}
    expect {abs($lower - 9.4162) < 2e-4 && abs($upper - 10.6615) < 2e-4} "interval $lower to $upper"
}

test mc_full.chi_square_outside_its_range_fails {
    expect_error {*not between 0 and 1*} {mc_full::chi_square_quantile 1 10}
    expect_error {*not a positive whole number*} {mc_full::chi_square_quantile 0.5 0}
}

# LOGS
test mc_full.log_with_value {
    expect {[mc_full::read_log $cases/value_log.txt] eq {-6.29883 {}}} "[mc_full::read_log $cases/value_log.txt]"
}

test mc_full.log_of_wrong_decision_has_no_value {
    expect {[mc_full::read_log $cases/wrong_decision_log.txt] eq {none {wrong decision at 150 mV}}}
}

test mc_full.log_of_transient_fallback_has_no_value {
    expect {[mc_full::read_log $cases/transient_log.txt] eq {none {transient fallback, not idle}}}
}

test mc_full.log_with_garbled_value_fails {
    expect_error {*garbled_value_log.txt: 'offset_mv = -6.29883e' holds no number} {mc_full::read_log $cases/garbled_value_log.txt}
}

test mc_full.log_with_neither_line_fails {
    expect_error {*neither_log.txt: no line 'offset_mv = NUMBER' and no line 'offset:'*} {mc_full::read_log $cases/neither_log.txt}
}

test mc_full.missing_log_fails {
    expect_error {log *no_such.log: not found} {mc_full::read_log $cases/no_such.log}
}

test mc_full.log_with_two_values_fails {
    write_file $scratch/two.log "offset_mv = 1.5\noffset_mv = 2.5\n"
    expect_error {*offset_mv printed 2 times} {mc_full::read_log $scratch/two.log}
}

# SAMPLE LISTS
test mc_full.samples_without_value_counted {
    set samples [mc_full::read_samples $cases/samples_without_value.tsv]
    set figures [mc_full::statistics $samples "list with gaps"]
    expect {[llength $samples] == 5 && [dict get $figures count] == 3 && [dict get $figures without] == 2}
    expect {[dict get $figures reasons] eq {{wrong decision at 150 mV} 1 {transient fallback, not idle} 1}}
    expect {[mc_full::without $figures] eq "2 (1 wrong decision at 150 mV, 1 transient fallback, not idle)"}
}

test mc_full.samples_garbled_line_fails {
    expect_error "*can't read the line '2\t12210002\t1.3x836\t' as sample 2" {mc_full::read_samples $cases/samples_garbled.tsv}
}

test mc_full.samples_out_of_order_fails {
    write_file $scratch/order.tsv "sample\tseed\toffset_mv\treason\n2\t12210002\t1.0\t\n1\t12210001\t2.0\t\n"
    expect_error {*as sample 1} {mc_full::read_samples $scratch/order.tsv}
}

test mc_full.samples_with_one_value_fail {
    write_file $scratch/one.tsv "sample\tseed\toffset_mv\treason\n1\t12210001\t1.0\t\n2\t12210002\tnone\twrong decision at 150 mV\n"
    expect_error {*1 samples with a value, a sigma needs at least 2} {
        mc_full::statistics [mc_full::read_samples $scratch/one.tsv] "one value"
    }
}

# GREATEST AND LEAST
test mc_full.range_in_both_orders {
    expect {[mc_full::range {-3.5 7.25 1}] eq {-3.5 7.25}}
    expect {[mc_full::range {1 7.25 -3.5}] eq {-3.5 7.25}}
}

# Width: (12 - -7) / 30 = 0.63, so bins of 1 mV from -7
test mc_full.bins_in_both_orders {
    set values {-7 -2.5 -2.2 0 3.9 12}
    set up [mc_full::bins $values]
    set down [mc_full::bins [lreverse $values]]
    expect {$up eq $down} "$up against $down"
    expect {[dict get $up width] == 1.0 && [dict get $up low] == -7.0} "$up"
    set counts [dict get $up counts]
    expect {[llength $counts] == 20 && [lindex $counts 0] == 1 && [lindex $counts 4] == 2 && [lindex $counts end] == 1} "$counts"
    expect {[tcl::mathop::+ {*}$counts] == 6}
}

test mc_full.histogram_names_its_generator {
    set text [mc_full::svg "SG13G2 at tt" [mc_full::bins {1 2 2 3 5}]]
    expect {[string match "<!-- Written by make mc-full (tclsh sizer/mc_full_note.tcl)*-->" [lindex [split $text \n] 0]]}
    expect {[string match "*<svg *</svg>\n" $text]}
}

# RUNS
test mc_full.signoff_command {
    set command [mc_full::command sky130 ss_cold build/mc_full/sky130/ss_cold 8 500]
    expect {$command eq {signoff sim signoff/sky130.toml offset --corner ss_cold --samples 500 --seed 1221 --out build/mc_full/sky130/ss_cold -j 8}} \
        "command $command"
}

test mc_full.netlist_of_each_kit {
    expect {[mc_full::netlist sky130 .] eq "extracted" && [mc_full::netlist sg13g2 .] eq "schematic"}
}

# Three samples of the SG13G2 schematic through signoff sim, about 3 s on two cores. CI runs the unit tests before
# make netlist, so the schematic that signoff reads is written here as the Makefile writes it.
set real $scratch/real
exec tclsh emit/netlist.tcl design/sg13g2/strongarm_boosted.sizes.tcl boosted build/sg13g2/strongarm_boosted.spice
test mc_full.real_run_of_three_samples {
    set read [mc_full::run sg13g2 tt $real 2 3]
    expect {[lmap entry $read {lindex $entry 1}] eq {12210001 12210002 12210003}} "$read"
    expect {[mc_full::read_samples $real/samples.tsv] eq $read}
    # Where every sample has a value, result holds our sigma to signoff's
    set result [mc_full::result $real sg13g2 tt]
    expect {[dict get $result without] > 0 || [dict get $result signoff] ne ""} "signoff gives no sigma"
    expect {[dict get $result netlist] eq "schematic" && [dict get $result seeds] eq {12210001 12210003}}
}

test mc_full.run_with_other_sample_count_fails {
    expect_error {*holds 3 sample folders, not the 4 asked} {mc_full::read_run $real tt 4}
    expect_error {*holds 3 sample folders, not the 2 asked} {mc_full::read_run $real tt 2}
}

test mc_full.sample_of_other_seed_fails {
    file delete -force $scratch/renamed
    file mkdir $scratch/renamed/spec
    file copy $real/spec/offset $scratch/renamed/spec/offset
    file rename $scratch/renamed/spec/offset/tt_sample_12210003 $scratch/renamed/spec/offset/tt_sample_12210009
    expect_error {*run.sp sets the seed 12210003, not the folder's 12210009} {mc_full::read_run $scratch/renamed tt 3}
}

test mc_full.sample_of_other_corner_fails {
    expect_error {*is not a sample folder of corner ss_cold} {mc_full::read_run $real ss_cold 3}
}

# NOTE AND FRESHNESS
# A copy of every source under build/tests, run folders of made-up samples on it, and the note written from them
set tree $scratch/tree
foreach kit $mc_full::kits {
    foreach path [mc_full::sources $kit .] {
        file mkdir [file dirname $tree/$path]
        file copy -force $path $tree/$path
    }
}
set runs $scratch/runs
foreach kit $mc_full::kits {
    foreach corner $mc_full::corners {
        set folder $runs/$kit/$corner
        set lines [list $mc_full::tsv_header]
        for {set sample 1} {$sample <= 20} {incr sample} {
            set value [format %.4f [expr {10 * sin($sample * 1.7) + ($corner eq "tt" ? 1 : 3)}]]
            set reason ""
            if {$corner eq "ss_cold" && $sample == 7} {
                set value none
                set reason "wrong decision at -150 mV"
            }
            lappend lines [join [list $sample [expr {12210000 + $sample}] $value $reason] \t]
        }
        write_file $folder/samples.tsv [join $lines \n]\n
        # Sign-off's sigma beside ours at SG13G2 tt alone
        set values "row,where,value,unit,netlist\n"
        if {$kit eq "sg13g2" && $corner eq "tt"} {
            set sigma [dict get [mc_full::statistics [mc_full::read_samples $folder/samples.tsv] $folder] sigma]
            append values "offset_sigma,\"tt, sigma of 20 samples\",$sigma,mV,schematic\n"
        }
        write_file $folder/spec/values.csv $values
        write_file $folder/record.tcl [list kit $kit corner $corner samples 20 seed 1221 \
            command [join [mc_full::command $kit $corner $folder 2 20]] commit abc1234 \
            netlist [mc_full::netlist $kit .] digests [mc_full::digests $kit $tree]]\n
    }
}
set note $scratch/note/monte_carlo.md
file mkdir $scratch/note

test mc_full.note_written {
    mc_full::write doc/monte_carlo.template.md $note $runs
    set text [read_file $note]
    expect {[string match "<!-- Written by make mc-full (tclsh sizer/mc_full_note.tcl) from doc/monte_carlo.template.md on commit *. Edit the template. -->" [lindex [split $text \n] 0]]}
    expect {[string first "| SKY130 | ss_cold | extracted | 20 | 19 | 1 (1 wrong decision at -150 mV) |" $text] >= 0}
    expect {[regexp {\| SG13G2 \| tt \| schematic \| 20 \| 20 \| 0 \| 1.54 \| 7.27 \| [0-9.]+ to [0-9.]+ \| 7.27 \|} $text]}
    expect {[regexp {\| SG13G2 \| ss_cold \| [^\n]* \| none \| 12210001 to 12210020 \|} $text]}
    expect {[string first "12210001 to 12210020 |" $text] >= 0}
    expect {[string first "At ss_cold, the samples of these seeds gave no value: 12210007 (wrong decision at -150 mV)." $text] >= 0}
    expect {[string first "](monte_carlo_sg13g2_ss_cold.svg)" $text] >= 0}
    expect {[file exists $scratch/note/monte_carlo_sky130_tt.svg]}
}

test mc_full.signoff_sigma_unlike_ours_fails {
    set values $runs/sg13g2/tt/spec/values.csv
    set saved [read_file $values]
    write_file $values "row,where,value,unit,netlist\noffset_sigma,\"tt, sigma of 20 samples\",7.5,mV,schematic\n"
    try {
        expect_error {sg13g2 at tt: sigma * mV over the logs, but sign-off gives 7.5 mV} {mc_full::result $runs/sg13g2/tt sg13g2 tt}
    } finally {
        write_file $values $saved
    }
}

test mc_full.note_fresh_on_its_files {
    set lines [mc_full::fresh $note $cases/pending_off $tree]
    expect {[llength $lines] == 2 && [string match "sky130: * files as * records them" [lindex $lines 0]]} "$lines"
}

# One character of a copy changed, then put back
proc changed {path body} {
    set text [read_file $path]
    write_file $path [string replace $text 0 0 [expr {[string index $text 0] eq "#" ? "*" : "#"}]]
    try {
        uplevel 1 $body
    } finally {
        write_file $path $text
    }
}

test mc_full.changed_sizes_fail_while_row_off {
    changed $tree/design/sg13g2/strongarm_boosted.sizes.tcl {
        expect_error {sg13g2: * ran on other files than these: design/sg13g2/strongarm_boosted.sizes.tcl (changed); run make mc-full, or list unbuilt:mc_full:sg13g2 in *} {
            mc_full::fresh $note $cases/pending_off $tree
        }
        expect {[llength [mc_full::fresh $note $cases/pending_listed $tree]] == 2}
        expect {[llength [mc_full::fresh $note $cases/pending_sg13g2 $tree]] == 2}
    }
}

test mc_full.changed_layout_source_fails_while_row_off {
    changed $tree/layout/latch.tcl {
        expect_error {sky130: * layout/latch.tcl (changed)*} {mc_full::fresh $note $cases/pending_off $tree}
        expect_error {sky130: * layout/latch.tcl (changed)*} {mc_full::fresh $note $cases/pending_sg13g2 $tree}
        expect {[string match "sky130: * lists unbuilt:mc_full:sky130*" [lindex [mc_full::fresh $note $cases/pending_listed $tree] 0]]}
    }
}

test mc_full.new_layout_source_fails_while_row_off {
    write_file $tree/layout/extra.tcl "# A part of the generator that the note has no digest of\n"
    try {
        expect_error {sky130: * layout/extra.tcl (not in the note)*} {mc_full::fresh $note $cases/pending_off $tree}
    } finally {
        file delete $tree/layout/extra.tcl
    }
}

test mc_full.garbled_note_fails {
    expect_error {*line 9, can't read the digest row*} {mc_full::fresh $cases/note_garbled.md $cases/pending_listed $tree}
    expect_error {*the first line is not the generator's*} {
        mc_full::fresh $cases/note_without_generator.md $cases/pending_listed $tree
    }
}

test mc_full.missing_kit_section_fails_while_row_off {
    expect_error {*sg13g2: * has no section SG13G2; run make mc-full*} {
        mc_full::fresh $cases/note_sky130_only.md $cases/pending_off $tree
    }
    expect {[llength [mc_full::fresh $cases/note_sky130_only.md $cases/pending_listed $tree]] == 2}
}

test mc_full.missing_note_passes_only_while_rows_listed {
    expect {[llength [mc_full::fresh $scratch/no_such.md $cases/pending_listed $tree]] == 2}
    expect_error {*no_such.md is not there; run make mc-full*} {mc_full::fresh $scratch/no_such.md $cases/pending_sg13g2 $tree}
}

test mc_full.command_line_exits {
    expect_error {*mc_full.tcl: sg13g2: * has no section SG13G2*} {
        exec tclsh sizer/mc_full.tcl fresh $cases/note_sky130_only.md $cases/pending_sky130
    }
    expect {[string match "sky130: * lists *" [exec tclsh sizer/mc_full.tcl fresh $scratch/no_such.md $cases/pending_listed]]}
    expect_error {*usage: mc_full.tcl run KIT CORNER FOLDER -j JOBS*} {exec tclsh sizer/mc_full.tcl run sg13g2 tt}
}

test mc_full.make_test_runs_the_check {
    set recipe [lindex [regexp -inline {\ntest:[^\n]*\n((?:\t[^\n]*\n)+)} [read_file Makefile]] 1]
    expect {[string match "*\t\$(MAKE) --no-print-directory mc-fresh\n" $recipe]} "the recipe of test: $recipe"
    expect {[regexp {\nmc-fresh:\n\ttclsh sizer/mc_full.tcl fresh doc/monte_carlo.md signoff/pending\n} [read_file Makefile]]}
}

test mc_full.garbled_pending_row_fails {
    expect_error {*'unbuilt:mc_full:sky131 *' is not 'unbuilt:mc_full:KIT reason'*} {
        mc_full::fresh $note $cases/pending_garbled $tree
    }
    expect_error {*pending list * not found} {mc_full::fresh $note $cases/no_such_pending $tree}
}

test mc_full.corners_on_other_files_fail {
    set saved [read_file $runs/sg13g2/ss_cold/record.tcl]
    set record $saved
    set digests [dict get $record digests]
    dict set digests benches/offset.sp [string repeat 0 64]
    dict set record digests $digests
    write_file $runs/sg13g2/ss_cold/record.tcl $record
    try {
        expect_error {sg13g2: the run at ss_cold has other digests than the run at tt} {
            mc_full::write doc/monte_carlo.template.md $scratch/note/other.md $runs
        }
    } finally {
        write_file $runs/sg13g2/ss_cold/record.tcl $saved
    }
}
