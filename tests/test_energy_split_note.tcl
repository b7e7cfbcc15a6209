# Energy split note: the model's splits at both inputs and the writer of one section for each cell

source sizer/energy_note.tcl

set good design/sky130/attempts/first.sizes.tcl
set other design/sky130/attempts/wide_latch.sizes.tcl
set scratch build/tests/energy_split_note
file delete -force $scratch
file mkdir $scratch

set sizes [sizes::read $good]

# A measured split and model splits made up for the writer. At 1 mV the drain and latch runs raised OUTN, and at
# 20 mV the tail run did.
set measured [dict create sizes $good measured_sizes $good corner ff_hot window {15.9n 19.9n} input 0.001 \
    second_input 0.02 \
    energies {schematic 241.5 schematic_paths 241.5 extracted 363.4 extracted_paths 363.4 all_zero 246.7 halved 304.5} \
    energies_second {extracted 372.0 all_zero 250.0 halved 310.0} \
    paths_schematic {LATCHPP 15.1 LATCHPN 24.0 RESETLP 42.3 RESETLN -5.9 RESETDP 43.9 RESETDN 43.9 INVPP 72.2 INVPN 6.4 bulk -0.5 wiring 0.0} \
    paths_extracted {LATCHPP 28.3 LATCHPN 46.6 RESETLP 69.3 RESETLN -12.4 RESETDP 65.3 RESETDN 68.8 INVPP 85.4 INVPN 12.2 bulk 0.0 wiring 0.0} \
    groups {latch 70.6 clock 32.0 output 28.3 drain 17.1 tail 3.9 input 12.7 drain_coupling -1.6} \
    groups_second {latch 60.6 clock 19.3 output 26.5 drain 37.0 tail 10.9 input 6.4 drain_coupling -0.4} \
    decisions {schematic OUTP schematic_paths OUTP extracted OUTP extracted_paths OUTP all_zero OUTP halved OUTP
        zero_latch OUTN zero_clock OUTP zero_output OUTP zero_drain OUTN zero_tail OUTP zero_input OUTP
        zero_drain_coupling OUTP extracted_second OUTP all_zero_second OUTP halved_second OUTP
        zero_latch_second OUTP zero_clock_second OUTP zero_output_second OUTP zero_drain_second OUTP
        zero_tail_second OUTN zero_input_second OUTP zero_drain_coupling_second OUTP}]

# A second cell whose extracted runs raise OUTN, so that only the runs that raised OUTP are marked
set reference [dict merge $measured [dict create sizes $other measured_sizes $other]]
dict set reference energies extracted 400.0
dict for {label output} [dict get $reference decisions] {
    if {[string match *extracted* $label]} {
        dict set reference decisions $label OUTN
    }
}

# The model at the second input gives 340 fJ, latch 45 and drain 30 fJ
proc stub {wiring input {drop ""} {add ""}} {
    global measured
    lappend ::inputs $wiring $input
    set model [dict create energy_fj [expr {$wiring ? 350.0 : 240.0}] \
        paths [dict get $measured [expr {$wiring ? "paths_extracted" : "paths_schematic"}]]]
    dict set model paths RESETLP [expr {$wiring ? 80.0 : 40.0}]
    if {$wiring} {
        dict set model groups [dict get $measured groups]
        dict set model groups latch 52.0
    }
    if {$input == 0.02} {
        dict set model energy_fj 340.0
        dict set model groups latch 45.0
        dict set model groups drain 30.0
    }
    foreach {key name} $drop {
        dict unset model $key $name
    }
    foreach {key name} $add {
        dict set model $key $name 1.0
    }
    return $model
}

# Runs body with energy::split replaced by script, or removed when script is empty
proc with_model {script body} {
    set saved [expr {[info commands ::energy::split] ne ""}]
    if {$saved} {
        rename ::energy::split ::energy::split_saved
    }
    if {$script ne ""} {
        proc ::energy::split {sizes corner wiring {input ""}} $script
    }
    try {
        uplevel 1 $body
    } finally {
        if {$script ne ""} {
            rename ::energy::split {}
        }
        if {$saved} {
            rename ::energy::split_saved ::energy::split
        }
    }
}

set template $scratch/template.md
write_file $template [join {
    "on @COMMIT@ at @CORNER@, @WINDOW@, read at @MIDDLE@, @INPUT@ and @SECOND_INPUT@ for @CELLS@"
    "<!-- CELL -->"
    "## @CELL@"
    "@PATHS@"
    "@GROUPS@"
    "@TOTALS@"
    "<!-- END CELL -->"
    "end"
} \n]\n

# Note of the given measured splits, with the stub's models; returns its text
proc note {cells {path ""}} {
    global scratch template
    set path [expr {$path eq "" ? $template : $path}]
    with_model {stub $wiring $input} {
        set pairs [lmap cell $cells {list $cell [energy_note::models $cell]}]
        energy_note::write $pairs $path $scratch/note.md abc1234
    }
    return [read_file $scratch/note.md]
}

# ------------------------------------------------------------------------------------------------ MODEL

test energy_note.models_at_both_inputs {
    set ::inputs {}
    with_model {stub $wiring $input} {
        energy_note::models $measured
    }
    expect {$::inputs eq {0 0.001 1 0.001 1 0.02}} "energy::split called with wiring and input $::inputs"
}

test energy_note.missing_model_fails {
    with_model "" {
        expect_error {*has no energy::split*} {energy_note::model $sizes ff_hot 1 0.001 $measured}
    }
}

test energy_note.model_path_the_measurement_lacks_fails {
    with_model {stub $wiring $input {} {paths gate}} {
        expect_error {*gives paths gate that the measurement lacks*} {energy_note::model $sizes ff_hot 0 0.001 $measured}
    }
}

test energy_note.measured_path_the_model_lacks_fails {
    with_model {stub $wiring $input {paths wiring}} {
        expect_error {*lacks paths wiring that the measurement has*} {energy_note::model $sizes ff_hot 1 0.001 $measured}
    }
}

test energy_note.model_group_the_measurement_lacks_fails {
    with_model {stub $wiring $input {} {groups supply}} {
        expect_error {*gives groups supply that the measurement lacks*} {energy_note::model $sizes ff_hot 1 0.02 $measured}
    }
}

test energy_note.measured_group_the_model_lacks_fails {
    with_model {stub $wiring $input {groups tail}} {
        expect_error {*lacks groups tail that the measurement has*} {energy_note::model $sizes ff_hot 1 0.001 $measured}
    }
}

test energy_note.model_without_groups_fails {
    with_model {set model [stub $wiring $input]; dict unset model groups; return $model} {
        expect_error {*gives no groups*} {energy_note::model $sizes ff_hot 1 0.02 $measured}
    }
}

# ------------------------------------------------------------------------------------------------ NOTE

test energy_note.two_cells_written_from_stub {
    set text [note [list $measured $reference]]
    set head "on abc1234 at ff_hot, 15.9n to 19.9n, read at 17.9 ns, 1 mV and 20 mV for `$good`, `$other`"
    expect {[string match "$head\n*" $text]} "head: [string range $text 0 160]"
    set committed [string first "## Committed cell `$good`" $text]
    set second [string first "## Reference cell `$other`" $text]
    expect {$committed > 0 && $second > $committed} "sections at $committed and $second"
    expect {[string first "<!-- " $text] < 0} "a CELL line is left"
    expect {[string match "*\nend\n" $text]} "the tail is lost"
    set first [string range $text $committed $second]
    foreach row {
        "| RESETLP | 42.3 | 69.3 | 40.0 | 80.0 | -2.3 fJ (-5 %) | +10.7 fJ (+15 %) |"
        "| bulk | -0.5 | 0.0 | -0.5 | 0.0 | 0.0 fJ | 0.0 fJ |"
        "| from VDD | 241.5 | 363.4 | 240.0 | 350.0 | -1.5 fJ (-1 %) | -13.4 fJ (-4 %) |"
        "| latch | LP, LN | 70.6 (OUTN) | 52.0 | -18.6 fJ (-26 %) | 60.6 | 45.0 | -15.6 fJ (-26 %) |"
        "| drain | DP, DN | 17.1 (OUTN) | 17.1 | 0.0 fJ (0 %) | 37.0 | 30.0 | -7.0 fJ (-19 %) |"
        "| tail | TAIL | 3.9 | 3.9 | 0.0 fJ (0 %) | 10.9 (OUTN) | 3.9 | -7.0 fJ (-64 %) |"
        "| drain_coupling | DP to DN only | -1.6 | -1.6 | 0.0 fJ (0 %) | -0.4 | -1.6 | -1.2 fJ |"
        "| every wiring capacitor halved | 1 mV | 304.5 | OUTP | not modelled |"
        "| as extracted | 1 mV | 363.4 | OUTP | 350.0 |"
        "| as extracted | 20 mV | 372.0 | OUTP | 340.0 |"
    } {
        expect {[string first $row $first] >= 0} "no row '$row' in the committed cell's section"
    }
    expect {[string first "Extracted share at 1 mV (fJ) | Model at 1 mV (fJ) | Gap at 1 mV | Extracted share at 20 mV" $first] > 0} \
        "groups header"
    set rest [string range $text $second end]
    foreach row {
        "| latch | LP, LN | 70.6 | 52.0 |"
        "| clock | CLK | 32.0 (OUTP) | 32.0 |"
        "| as extracted | 1 mV | 400.0 | OUTN | 350.0 |"
    } {
        expect {[string first $row $rest] >= 0} "no row '$row' in the reference cell's section"
    }
}

test energy_note.cells_at_other_corners_fail {
    set hot [dict merge $reference {corner ss_cold}]
    expect_error "*cell $other is measured at corner ss_cold, the committed cell at ff_hot" {note [list $measured $hot]}
}

test energy_note.cells_at_other_inputs_fail {
    set far [dict merge $reference {second_input 0.05}]
    expect_error {*measured at second_input 0.05, the committed cell at 0.02} {note [list $measured $far]}
}

test energy_note.cell_twice_fails {
    expect_error {*is measured twice} {note [list $measured $measured]}
}

test energy_note.missing_decision_fails {
    set cell $measured
    dict unset cell decisions zero_tail_second
    expect_error {*no decision of zero_tail_second} {note [list $cell]}
}

test energy_note.template_without_cell_lines_fails {
    write_file $scratch/flat.md "@COMMIT@ @CORNER@\n@PATHS@\n@GROUPS@\n@TOTALS@\n"
    expect_error {*not one <!-- CELL --> line*} {note [list $measured] $scratch/flat.md}
}

test energy_note.template_without_a_field_fails {
    write_file $scratch/short.md [string map {@GROUPS@ {}} [read_file $template]]
    expect_error {*has no @GROUPS@} {note [list $measured] $scratch/short.md}
}

test energy_note.measured_file_given_twice_fails {
    expect_error {*given twice*} {energy_note::run $template $scratch/note.md {a/measured.tcl a/../a/measured.tcl}}
}

test energy_note.gap_in_both_directions {
    expect {[energy_note::gap 110 100] eq "+10.0 fJ (+10 %)"} [energy_note::gap 110 100]
    expect {[energy_note::gap 90 100] eq "-10.0 fJ (-10 %)"} [energy_note::gap 90 100]
    expect {[energy_note::gap 0.3 0.1] eq "+0.2 fJ"} [energy_note::gap 0.3 0.1]
    expect {[energy_note::gap -0.04 0.0] eq "0.0 fJ"} [energy_note::gap -0.04 0.0]
    expect {[energy_note::fj -0.04] eq "0.0"} [energy_note::fj -0.04]
}
