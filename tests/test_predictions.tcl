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

# TEMPLATE
set result [dict create \
    figures [list [dict create figure tdec_ps corner tt model_0 266.5 model_1 396 measured_1 299.3 measured_0 445.2] \
        [dict create figure noise_mv corner tt model_0 2.7 model_1 2.0 measured_1 "" measured_0 ""]] \
    nodes [list [list DP 11.75 11.67]] \
    calibration [dict create points [list [dict create label committed_tt measured {input 1.0007} model {input 1.0}]]]]

test predictions.table_written {
    write_file $scratch/template.md "Written on @COMMIT@\n@FIGURES@\n@NODES@\n@CALIBRATION@\n"
    predictions::write $scratch/template.md $scratch/out.md $result abc1234
    set text [read_file $scratch/out.md]
    expect {[string match "Written on abc1234*" $text]}
    expect {[string first "| tdec_ps | tt | 266 | 299 | -11% " $text] >= 0} "figure row: $text"
    expect {[string first "| noise_mv | tt | 2.7 | none yet |" $text] >= 0} "noise row: $text"
    expect {[string first "| DP | 11.75 | 11.67 | +1% |" $text] >= 0} "node row: $text"
}

test predictions.template_without_placeholder_fails {
    expect_error {*has no @NODES@*} {predictions::write $cases/template_without_nodes.md $scratch/bad.md $result abc1234}
}

test predictions.missing_template_fails {
    expect_error {no template*} {predictions::write $cases/no_such.md $scratch/bad.md $result abc1234}
}

test predictions.model_of_unknown_figure_fails {
    expect_error {no model of kickback_mv} {
        predictions::model [sizes::read design/sky130/attempts/first.sizes.tcl] kickback_mv tt 0
    }
}
