# Systematic offset: the gate on the magnitude, the reading of the bench's log, and the sign and scale on the schematic

source sizer/systematic.tcl

set scratch build/tests/systematic
set cases tests/cases/systematic
set search [systematic::search $systematic::deck]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# Rows of three corners with the given values in mV
proc rows {tt ss_cold ff_hot} {
    return [list [list tt $tt ""] [list ss_cold $ss_cold ""] [list ff_hot $ff_hot ""]]
}

proc failing {rows} {
    return [lindex [systematic::report net.spice $rows] 0]
}

# The command line in a pipe, so that two run at once; finish gives its exit status and output
proc start {name args} {
    global commands
    set commands($name) [open |[list tclsh sizer/systematic.tcl {*}$args 2>@1]]
}

proc finish {name} {
    global commands outcomes
    if {![info exists outcomes($name)]} {
        set output [read $commands($name)]
        set status 0
        if {[catch {close $commands($name)} message options]} {
            lassign [dict get $options -errorcode] kind process status
            if {$kind ne "CHILDSTATUS"} { error $message }
        }
        set outcomes($name) [list $status $output]
    }
    return $outcomes($name)
}

# Signed offset that the command printed for a corner
proc printed {output corner} {
    if {![regexp -line "^$corner +(\[-+\]\[0-9.\]+) " $output -> value]} {
        error "no figure of $corner in: $output"
    }
    return $value
}

# RUNS
# CI runs the unit tests before make netlist, so the committed schematic is written here as the Makefile writes it.
# The copy raises the threshold of every INP input unit by 2 mV: a source puts each unit's gate 2 mV below INP.
# The bench prints the voltage in series with INP that the cell acts as if it had, so the offset moves by -2 mV.
set schematic $scratch/strongarm_boosted.spice
set shifted $scratch/threshold_inp_2mv.spice
exec tclsh emit/netlist.tcl design/sky130/strongarm_boosted.sizes.tcl boosted $schematic
set units {}
set lines {}
foreach line [split [read_file $schematic] \n] {
    set words [split $line " "]
    if {[string match X* $line] && [lindex $words 2] eq "INP"} {
        set line [join [lreplace $words 2 2 INP_THRESHOLD] " "]
        lappend units [lindex $words 0]
    }
    if {[string match ".ends *" $line]} {
        lappend lines "VTHRESHOLD INP INP_THRESHOLD 2m"
    }
    lappend lines $line
}
write_file $shifted [join $lines \n]
start schematic run $schematic $scratch/schematic
start shifted run $shifted $scratch/threshold_inp_2mv

# GATE
test systematic.just_past_limit_fails {
    foreach value {1.1 -1.1} {
        expect {[failing [rows 0.0 $value 0.0]] == 1} "$value mV at ss_cold passes"
    }
}

test systematic.inside_limit_passes {
    foreach value {0.9 -0.9} {
        expect {[failing [rows $value 0.0 0.0]] == 0} "$value mV at tt fails"
    }
}

# The limit holds the magnitude, and a magnitude of exactly 1.0 mV passes
test systematic.exactly_limit_passes {
    foreach value {1.0 -1.0} {
        expect {[failing [rows 0.0 0.0 $value]] == 0} "$value mV at ff_hot fails"
    }
    set value [systematic::read_offset $cases/exactly_limit.txt $search]
    expect {$value == 1.0 && [failing [rows $value 0.0 0.0]] == 0} "the log's $value mV fails"
}

test systematic.large_value_first_decides {
    lassign [systematic::report net.spice [rows 1.1 0.2 -0.3]] count text
    expect {$count == 1} $text
    expect {[regexp -line {^1 of 3 corners failing, the greatest magnitude 1.100 mV at tt, against 1.0 mV$} $text]} $text
}

test systematic.large_value_last_decides {
    lassign [systematic::report net.spice [rows -0.3 0.2 -1.1]] count text
    expect {$count == 1} $text
    expect {[regexp -line {^ff_hot +-1.100  over 1.0 mV in magnitude$} $text]} $text
    expect {[regexp -line {^1 of 3 corners failing, the greatest magnitude 1.100 mV at ff_hot, against 1.0 mV$} $text]} $text
}

# A negative value of the greater magnitude is the worst, in either order
test systematic.worst_is_greatest_magnitude {
    expect {[lindex [systematic::worst [rows 0.9 -0.95 0.1]] 0] eq "ss_cold"}
    expect {[lindex [systematic::worst [rows 0.1 -0.95 0.9]] 0] eq "ss_cold"}
    expect {[lindex [systematic::worst [rows -0.95 0.1 0.9]] 0] eq "tt"}
}

test systematic.corner_without_value_fails {
    set rows [list {tt 0.1 ""} {ss_cold "" "no log here"} {ff_hot -0.2 ""}]
    lassign [systematic::report net.spice $rows] count text
    expect {$count == 1} $text
    expect {[regexp -line {^ss_cold +none  fails: no log here$} $text]} $text
}

test systematic.report_names_netlist_and_deck {
    set text [lindex [systematic::report net.spice [rows 0.0 0.0 0.0]] 1]
    expect {[regexp -line "^netlist [file normalize net.spice]\$" $text]} $text
    expect {[regexp -line "^deck [file normalize benches/offset.sp] searched to 14 halvings, mismatch off\$" $text]} $text
    expect {[regexp -line {^corner +offset_mV  verdict$} $text]} $text
}

# OPEN CORNERS
# An open corner over the limit passes and one that meets it fails, so that its row goes once the cell meets it
test systematic.open_corner_over_limit_passes {
    lassign [systematic::report net.spice [rows 0.2 1.6 -0.3] {ss_cold}] count text
    expect {$count == 0} $text
    expect {[regexp -line {^ss_cold +\+1.600  over 1.0 mV in magnitude, open$} $text]} $text
}

test systematic.open_corner_met_fails {
    lassign [systematic::report net.spice [rows 0.2 0.9 -0.3] {ss_cold}] count text
    expect {$count == 1} $text
    expect {[regexp -line {^ss_cold +\+0.900  ok, but listed open: remove the row systematic:sky130:ss_cold$} $text]} $text
}

test systematic.open_corner_leaves_others_gated {
    expect {[failing [rows 1.1 1.6 0.0]] == 2}
    lassign [systematic::report net.spice [rows 1.1 1.6 0.0] {ss_cold}] count text
    expect {$count == 1} $text
}

test systematic.open_corner_without_value_fails {
    lassign [systematic::report net.spice [list {tt 0.1 ""} {ss_cold "" "no log here"} {ff_hot 0.0 ""}] {ss_cold}] count text
    expect {$count == 1} $text
}

test systematic.open_list_reads_its_kit {
    expect {[systematic::open_list $cases/open_ss_cold.txt] eq {ss_cold}}
}

test systematic.open_list_garbled_fails {
    expect_error {*is not 'systematic:KIT:CORNER reason'*} {systematic::open_list $cases/open_garbled.txt}
}

test systematic.open_list_unknown_corner_fails {
    expect_error {*systematic:sky130:ss_hot names no corner of the gate*} {systematic::open_list $cases/open_unknown_corner.txt}
}

test systematic.open_list_missing_fails {
    expect_error {*list of open figures*not found*} {systematic::open_list $cases/none.txt}
}

# LOGS
test systematic.log_within_reads {
    expect {[systematic::read_offset $cases/within.txt $search] == -0.439453}
}

test systematic.log_without_offset_line_fails {
    expect_error {*has no offset_mv line} {systematic::read_offset $cases/no_offset_line.txt $search}
}

test systematic.log_garbled_fails {
    expect_error {*can't read 'offset_mv = 0.43.9453'*} {systematic::read_offset $cases/garbled.txt $search}
    expect_error {*can't read 'offset_mv = nan'*} {systematic::read_offset $cases/garbled_nan.txt $search}
}

test systematic.log_with_two_lines_fails {
    expect_error {*has 2 offset_mv lines, expected one} {systematic::read_offset $cases/two_lines.txt $search}
}

test systematic.log_missing_fails {
    expect_error {no log *} {systematic::read_offset $cases/none.txt $search}
}

# The outermost bracket of the search is centred on 149.854 mV, and the next on 149.561 mV
test systematic.log_at_bound_fails {
    expect_error {*lies at the search's bound of 150.0 mV*} {systematic::read_offset $cases/at_bound.txt $search}
}

test systematic.log_inside_bound_reads {
    expect {[systematic::read_offset $cases/inside_bound.txt $search] == -149.561}
}

test systematic.log_of_no_flip_fails {
    expect_error {*no offset_mv line, and the bench printed: offset: the cell gives the wrong decision at -150 mV} \
        {systematic::read_offset $cases/no_flip.txt $search}
}

# SEARCH
test systematic.search_of_deck {
    expect {[dict get $search bound] == 150.0 && [dict get $search resolution] == 300.0 / 1024} $search
}

test systematic.deck_without_halvings_fails {
    write_file $scratch/no_loop.sp [regsub -line {^while step lt .*$} [read_file benches/offset.sp] {}]
    expect_error {*no line that gives the search's halvings} {systematic::search $scratch/no_loop.sp}
}

test systematic.finer_deck_searches_on {
    file mkdir $scratch/finer
    set finer [systematic::search [systematic::finer_deck benches/offset.sp $scratch/finer 14]]
    expect {[dict get $finer bound] == 150.0 && [dict get $finer resolution] == 300.0 / 16384} $finer
    expect_error {*no line that gives the search's halvings} {systematic::finer_deck $scratch/no_loop.sp $scratch/finer 14}
}

# COMMAND LINE
test systematic.missing_netlist_fails {
    set rows [systematic::simulate [list [list tt $scratch/none.spice tt]] $scratch/missing]
    expect {[lindex $rows 0 1] eq "" && [string match "*cell netlist*none.spice: not found" [lindex $rows 0 2]]} $rows
    set status [catch {exec tclsh sizer/systematic.tcl run $scratch/none.spice $scratch/missing_command 2>@1} output]
    expect {$status && [string match "systematic.tcl: netlist *none.spice: not found*" $output]} $output
}

# The command takes one netlist, so a second stops at the usage before any run
test systematic.command_with_two_netlists_fails {
    set status [catch {exec tclsh sizer/systematic.tcl run $schematic $shifted $scratch/two_netlists 2>@1} output]
    expect {$status && [lindex $::errorCode 2] == 2} "exit status [lindex $::errorCode 2]: $output"
    expect {[string match "usage: systematic.tcl run NETLIST FOLDER ?--open FILE?*" $output]} $output
    expect {![file exists $scratch/two_netlists]}
}

test systematic.netlist_inside_folder_fails {
    write_file $scratch/inside/strongarm_boosted.spice [read_file $schematic]
    expect_error {*lies inside the run folder*} {systematic::run $scratch/inside/strongarm_boosted.spice $scratch/inside}
    expect {[file exists $scratch/inside/strongarm_boosted.spice]}
}

# SIGN AND SCALE
# A cell without offset prints at most half the search's resolution of 0.29 mV
test systematic.schematic_near_zero_passes {
    lassign [finish schematic] status output
    expect {$status == 0} "exit status $status: $output"
    expect {abs([printed $output tt]) <= 0.3} $output
    expect {[regexp -line {^0 of 3 corners failing} $output]} $output
}

# The source in series with the gates of every INP unit, INP's only devices, moves INP itself, so the gain of the
# units is 1 and the offset moves by -2 mV within one resolution, at each corner
test systematic.threshold_shift_moves_offset {
    set inputs [regexp -all -inline -line {^XINP_\d+} [read_file $schematic]]
    expect {[llength $units] && $units eq $inputs} "INP gates the units $units, expected the input units $inputs"
    lassign [finish schematic] status output
    lassign [finish shifted] shifted_status shifted_output
    expect {$shifted_status == 1} "exit status $shifted_status: $shifted_output"
    foreach corner $systematic::corners {
        set move [expr {[printed $shifted_output $corner] - [printed $output $corner]}]
        expect {abs($move + 2.0) <= [dict get $search resolution]} "at $corner the offset moves by $move mV, expected -2 mV"
    }
    expect {[regexp -line {^3 of 3 corners failing} $shifted_output]} $shifted_output
}
