# Reading signoff's figures and writing the prediction table

source sizer/predictions.tcl

set cases tests/cases/predictions
set scratch build/tests/predictions
file delete -force $scratch
file mkdir $scratch

# VALUES
test predictions.values_read {
    set values [predictions::values $cases/values.csv]
    expect {[predictions::pick $values decision_time tt] == 445.193}
    expect {[predictions::pick $values cm_ratio tt] == 1.13186}
    expect {[predictions::pick $values offset_sigma ss_cold] == 29.94} "the sample note is not cut from the corner"
}

test predictions.missing_row_fails {
    expect_error {no figure of row energy at ff_hot*} {predictions::pick [predictions::values $cases/values.csv] energy ff_hot}
}

test predictions.missing_values_file_fails {
    expect_error {no values file*} {predictions::values $cases/no_such.csv}
}

test predictions.garbled_header_fails {
    expect_error {*unknown header*} {predictions::values $cases/garbled_header.csv}
}

test predictions.garbled_line_fails {
    expect_error {*can't read the line*} {predictions::values $cases/garbled_line.csv}
}

test predictions.row_without_value_fails {
    expect_error {*has no value*} {predictions::values $cases/no_value.csv}
}

# GAP
test predictions.gap_sign_both_orders {
    expect {[predictions::gap 110 100] eq "+10%"} "model above: [predictions::gap 110 100]"
    expect {[predictions::gap 90 100] eq "-10%"} "model below: [predictions::gap 90 100]"
    expect {[predictions::gap "" 100] eq ""}
}

# COMMAND
test predictions.command_of_sg13g2_offset {
    set saved $predictions::jobs
    set predictions::jobs 2
    try {
        set command [predictions::command signoff/sg13g2.toml offset ss_cold 1 build/x]
    } finally {
        set predictions::jobs $saved
    }
    expect {$command eq {signoff sim signoff/sg13g2.toml offset --corner ss_cold --out build/x --schematic --samples 40 --seed 1221 -j 2}} \
        "command $command"
}

test predictions.command_without_jobs_or_samples {
    set command [predictions::command signoff/sky130.toml decision tt 0 build/x]
    expect {$command eq {signoff sim signoff/sky130.toml decision --corner tt --out build/x}} "command $command"
}

test predictions.jobs_not_a_number_fails {
    expect_error {*-j x is not a positive whole number*} {exec tclsh sizer/predictions.tcl -j x a b c d}
    expect_error {*-j 0 is not a positive whole number*} {exec tclsh sizer/predictions.tcl -j 0 a b c d}
}

# The command of the SKY130 cell alone, from before the SG13G2 section, stops before any run
test predictions.sizes_of_one_kit_fails {
    expect_error {*usage: predictions.tcl ?-j JOBS? SKY130_SIZES SG13G2_SIZES TEMPLATE OUTPUT*} {
        exec tclsh sizer/predictions.tcl design/sky130/strongarm_boosted.sizes.tcl $scratch/template.md $scratch/out.md
    }
}

# The offset at ss_cold left both configurations for make mc-full, and signoff sim at ss_cold prints it under the
# locked row's name
test predictions.offset_ss_cold_off_the_configurations {
    foreach kit {sky130 sg13g2} {
        expect {![string match *offset_sigma_ss_cold* [read_file signoff/$kit.toml]]} "signoff/$kit.toml holds the row"
    }
    set names {}
    foreach {figure corner row} $predictions::rows {
        if {$figure eq "offset_mv"} {
            dict set names $corner $row
        }
    }
    expect {$names eq {tt offset_sigma ss_cold offset_sigma}} "offset rows $names"
}

# TEMPLATE
set result [dict create \
    figures [list [dict create figure tdec_ps corner tt model_0 266.5 model_1 396 measured_1 299.3 measured_0 445.2] \
        [dict create figure noise_mv corner tt model_0 2.7 model_1 2.0 measured_1 "" measured_0 ""]] \
    nodes [list [list DP 11.75 11.67]] \
    calibration [dict create points [list [dict create label committed_tt measured {input 1.0007} model {input 1.0}]]]]
set sg13g2 [dict create \
    figures [list [dict create figure tdec_ps corner ss_cold model_0 434.2 model_1 532.3 measured_1 480.0 measured_0 ""] \
        [dict create figure noise_mv corner tt model_0 4.19 model_1 3.60 measured_1 "" measured_0 ""]] \
    calibration [dict create points [list [dict create label committed_ss_cold measured {boost 1.48} model {boost 1.35}]]]]

test predictions.table_written {
    write_file $scratch/template.md "Written on @COMMIT@\n@FIGURES@\n@NODES@\n@CALIBRATION@\n@SG13G2_FIGURES@\n@SG13G2_CALIBRATION@\n"
    predictions::write $scratch/template.md $scratch/out.md $result $sg13g2 abc1234
    set text [read_file $scratch/out.md]
    expect {[string match "Written on abc1234*" $text]}
    expect {[string first "| tdec_ps | tt | 266 | 299 | -11% " $text] >= 0} "figure row: $text"
    expect {[string first "| noise_mv | tt | 2.7 | none yet |" $text] >= 0} "noise row: $text"
    expect {[string first "| DP | 11.75 | 11.67 | +1% |" $text] >= 0} "node row: $text"
}

test predictions.sg13g2_table_has_no_extracted_figure {
    predictions::write $scratch/template.md $scratch/out.md $result $sg13g2 abc1234
    set text [read_file $scratch/out.md]
    expect {[string first "| tdec_ps | ss_cold | 434 | 480 | -10% | 532 | layout not drawn yet |" $text] >= 0} "SG13G2 row: $text"
    expect {[string first "| noise_mv | tt | 4.19 | none yet |  | 3.6 | layout not drawn yet |" $text] >= 0} "SG13G2 noise row: $text"
    expect {[string first "| committed_ss_cold | boost | 1.480 | 1.350 |" $text] >= 0} "SG13G2 calibration: $text"
}

test predictions.sg13g2_extracted_figure_fails {
    set drawn $sg13g2
    dict set drawn figures [list [dict create figure tdec_ps corner tt model_0 290 model_1 360 measured_1 310 measured_0 400]]
    expect_error {tdec_ps at tt has an extracted figure, but the cell has no layout} {predictions::schematic_table $drawn}
}

test predictions.template_without_placeholder_fails {
    expect_error {*has no @NODES@*} {predictions::write $cases/template_without_nodes.md $scratch/bad.md $result $sg13g2 abc1234}
}

test predictions.template_without_sg13g2_figures_fails {
    expect_error {*has no @SG13G2_FIGURES@*} {
        predictions::write $cases/template_without_sg13g2_figures.md $scratch/bad.md $result $sg13g2 abc1234
    }
}

test predictions.template_with_unfilled_key_fails {
    expect_error {*holds @SG13G2_NODES@, which nothing fills} {
        predictions::write $cases/template_with_unfilled_key.md $scratch/bad.md $result $sg13g2 abc1234
    }
}

test predictions.missing_template_fails {
    expect_error {no template*} {predictions::write $cases/no_such.md $scratch/bad.md $result $sg13g2 abc1234}
}

# MODELS
# The borrowed wiring adds time and energy on SG13G2, as the wiring table does on SKY130
test predictions.sg13g2_models_with_borrowed_wiring {
    set cell [sizes::read design/sg13g2/strongarm_boosted.sizes.tcl]
    foreach figure {tdec_ps energy_fj} corner {tt ff_hot} {
        set bare [predictions::model $cell $figure $corner 0]
        set wired [predictions::model $cell $figure $corner 1]
        expect {$bare > 0 && $wired > $bare} "$figure at $corner: $bare without wiring, $wired with"
    }
}

test predictions.model_of_unknown_figure_fails {
    expect_error {no model of kickback_mv} {
        predictions::model [sizes::read design/sky130/attempts/first.sizes.tcl] kickback_mv tt 0
    }
}
