#!/usr/bin/env tclsh
# Energy from VDD by path and the wiring energy by group of nets, measured in ngspice on a cell netlist

set energy_split_here [file dirname [file normalize [info script]]]
source [file join $energy_split_here energy_netlists.tcl]
source [file join $energy_split_here .. benches run.tcl]

namespace eval energy_split {
    variable script [file normalize [info script]]
    variable deck [file join $sizes::root benches energy.sp]
    # The paths of one run add up to its total by Kirchhoff's current law at the VDD net; what is left is the
    # solver's current tolerance and the six digits of each printed figure, well under this bound.
    variable closure 0.001
    variable parallel 2
    # At the bench's 1 mV the extracted cell's own offset can decide, so a run with some wiring at zero may raise
    # the other output. The extracted cell and its wiring runs go again at this input in V, where they decide alike.
    variable second_input 0.02
}

# ------------------------------------------------------------------------------------------------ DECK

# Start and end of the bench's window, from its measure of the VDD charge
proc energy_split::window {} {
    variable deck
    if {![regexp -line {^[ \t]*meas tran charge_vdd INTEG i\(VDD\) FROM=(\S+) TO=(\S+)$} [read_text $deck] -> from to]} {
        error "deck $deck: no measure of the VDD charge to take the window from"
    }
    return [list $from $to]
}

# Value of a SPICE number such as 15.9n or 1m
proc energy_split::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$} $text -> value unit]} {
        error "can't read '$text' as a number"
    }
    return [expr {$value * ($unit eq "" ? 1.0 : [dict get $scales [string tolower $unit]])}]
}

# Middle of the bench's window in s, the end of the compare phase, where a run's decision is read
proc energy_split::middle {} {
    lassign [window] from to
    return [expr {([number $from] + [number $to]) / 2}]
}

# The one .param vin line of a deck's text, as {line value}
proc energy_split::vin_line {text name} {
    set lines [regexp -all -inline -line -nocase {^\.param\s+vin\s*=.*$} $text]
    if {[llength $lines] != 1} {
        error "deck $name: [llength $lines] lines of .param vin, expected one"
    }
    set line [lindex $lines 0]
    if {![regexp -nocase {^\.param\s+vin\s*=\s*(\S+)\s*$} $line -> value] || [catch {number $value} volts]} {
        error "deck $name: can't read '$line'"
    }
    return [list $line $volts]
}

# The bench's own input difference in V
proc energy_split::bench_input {} {
    variable deck
    return [lindex [vin_line [read_text $deck] $deck] 1]
}

# A deck's text with its input difference set to input in V
proc energy_split::with_input {text input name} {
    vin_line $text $name
    return [regsub -line -nocase {^\.param\s+vin\s*=.*$} $text ".param vin=$input"]
}

# A deck's text with its loop over both signs cut to the first, the sign of the bench's own input
proc energy_split::first_sign {text name} {
    set count [regexp -all -line {^foreach polarity 1 -1$} $text]
    if {$count != 1} {
        error "deck $name: $count lines of 'foreach polarity 1 -1', expected one"
    }
    return [regsub -line {^foreach polarity 1 -1$} $text {foreach polarity 1}]
}

# The energy bench with the charge of each source measured over the bench's own window, the outputs read at its
# middle, and the input difference set to input in V, or the bench's own when input is empty. The deck runs
# the first sign alone, so its figures and the appended measures are those of one run.
proc energy_split::deck {sources output {input ""}} {
    variable deck
    set text [first_sign [read_text $deck] $deck]
    if {$input ne ""} {
        set text [with_input $text $input $deck]
    }
    lassign [window] from to
    if {![regexp -line -nocase {^(X\w+) (.*) strongarm_boosted$} $text -> instance nets] || [llength $nets] != 7} {
        error "deck $deck: no instance of the cell on its seven ports"
    }
    set instance [string tolower $instance]
    set lines {}
    foreach source [dict keys $sources] {
        lappend lines "meas tran q_$source INTEG i(v.$instance.$source) FROM=$from TO=$to" \
            "let ${source}_fj = 1e15 * q_$source * supply" "echo \"${source}_fj = \$&${source}_fj\""
    }
    # Outputs at the middle of the window
    set middle [format %.6g [middle]]
    foreach port {outp outn} net [lrange $nets 3 4] {
        lappend lines "meas tran ${port}_middle FIND v($net) AT=$middle" "echo \"${port}_v = \$&${port}_middle\""
    }
    lappend lines "echo \"supply_v = \$&supply\""
    if {[regexp -all -line {^\.endc$} $text] != 1} {
        error "deck $deck: not one .endc"
    }
    set text [regsub -line {^\.endc$} $text [string map {\\ \\\\ & \\&} [join [concat $lines .endc] \n]]]
    write_text $output $text
}

# Figures of an ngspice log: each name printed once as 'name = number'
proc energy_split::figures {log names} {
    set figures [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^[string map {. \\.} $name] =.*$" $log]
        if {[llength $lines] != 1} {
            error "ngspice log: [llength $lines] lines of $name, expected one"
        }
        if {![regexp {^\S+ = (\S+)$} [lindex $lines 0] -> value] || ![string is double -strict $value]} {
            error "ngspice log: can't read '[lindex $lines 0]'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Output high at the middle of the window in a run's log: OUTP or OUTN, the one above VDD/2
proc energy_split::decision {log} {
    set figures [figures $log {outp_v outn_v supply_v}]
    set half [expr {[dict get $figures supply_v] / 2}]
    if {$half <= 0} {
        error "ngspice log: supply of [dict get $figures supply_v] V"
    }
    set high {}
    foreach output {OUTP OUTN} {
        if {[dict get $figures [string tolower $output]_v] > $half} {
            lappend high $output
        }
    }
    if {[llength $high] != 1} {
        error [format "OUTP at %.3g V and OUTN at %.3g V at the middle of the window, %s above VDD/2" \
            [dict get $figures outp_v] [dict get $figures outn_v] [expr {[llength $high] ? "both" : "neither"}]]
    }
    return [lindex $high 0]
}

# One run of the deck on a cell netlist; returns the figures of names and the decision
proc energy_split::simulate {kitname corner deck cell folder names} {
    bench::run $kitname $corner $deck [list $cell] $folder
    set log [read_text [file join $folder run.log]]
    set figures [figures $log $names]
    dict set figures decision [decision $log]
    return $figures
}

# Energy of each path from the figures of a run, and the check that they add up to its total
proc energy_split::paths {names sources figures} {
    variable closure
    set paths [dict create]
    foreach name $names {
        dict set paths $name 0.0
    }
    dict for {source path} $sources {
        dict set paths $path [expr {[dict get $paths $path] + [dict get $figures ${source}_fj]}]
    }
    set total [dict get $figures energy_fj]
    set sum [tcl::mathop::+ {*}[dict values $paths]]
    if {abs($sum - $total) > $closure * abs($total)} {
        error [format "paths add up to %.4g fJ against %.4g fJ from VDD, off by more than %g %%" $sum $total [expr {100 * $closure}]]
    }
    return $paths
}

# ------------------------------------------------------------------------------------------------ RUNS

# Runs {label netlist deck sources} in folder/LABEL, two at once; returns the figures of each by label
proc energy_split::run_all {runs kitname corner folder} {
    variable parallel
    variable script
    file mkdir $folder
    set jobs {}
    foreach run $runs {
        lassign $run label netlist deck sources
        set wanted [concat energy_fj [lmap source [dict keys $sources] {string cat $source _fj}]]
        lappend jobs [list $label [join [list [list source $script] [list energy_split::simulate $kitname $corner \
            $deck $netlist [file join $folder $label] $wanted]] \n]]
    }
    return [ngspice::parallel $jobs $parallel $folder]
}

# Runs of each {deck suffix} on the extracted netlist as it is and on a copy for each {label selection factor},
# labelled with the deck's suffix
proc energy_split::wiring_runs {sizes extracted netlists selections decks} {
    capacitors $sizes $extracted
    set copies [list extracted $extracted]
    foreach {label selection factor} $selections {
        scaled $sizes $extracted [file join $netlists $label.spice] $selection $factor
        lappend copies $label [file join $netlists $label.spice]
    }
    set runs {}
    foreach {deck suffix} $decks {
        foreach {label netlist} $copies {
            lappend runs [list $label$suffix $netlist $deck {}]
        }
    }
    return $runs
}

# Share of each group: the energy as extracted less the energy with the group's wiring at zero
proc energy_split::shares {energies groups} {
    set shares [dict create]
    foreach group $groups {
        dict set shares $group [expr {[dict get $energies extracted] - [dict get $energies zero_$group]}]
    }
    return $shares
}

# ------------------------------------------------------------------------------------------------ MEASURE

# Draws the cell of a sizes file with layout/generate.tcl into folder/CELL.gds, as make wiring does
proc energy_split::draw {sizes_path folder} {
    set sizes [sizes::read $sizes_path]
    set kit [dict get $sizes kit]
    set startup [file join $::env(PDK_ROOT) [dict get $kit pdk] libs.tech magic [dict get $kit magic_tech].magicrc]
    if {![file readable $startup]} {
        error "magic start-up file $startup: not found"
    }
    set gds [file join $folder [dict get $sizes cell].gds]
    set here [pwd]
    cd $sizes::root
    set failed [catch {exec env LAYOUT_SIZES=$sizes_path LAYOUT_VARIANT=boosted LAYOUT_GDS=$gds \
        magic -dnull -noconsole -rcfile $startup layout/generate.tcl > [file join $folder layout.log] 2>@1} message]
    cd $here
    if {$failed || ![file exists $gds] || [file size $gds] == 0} {
        error "layout/generate.tcl drew no $gds: [string range $message 0 200] (see $folder/layout.log)"
    }
}

proc energy_split::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc energy_split::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs the schematic and the extracted cell of a sizes file at a corner; writes and returns the result
proc energy_split::measure {sizes_path corner folder} {
    set groups $energy::groups
    variable second_input
    set folder [file normalize $folder]
    set sizes [sizes::read $sizes_path]
    set kitname [dict get $sizes kit name]
    set cell [dict get $sizes cell]
    if {![dict exists [bench::corners [file join $sizes::root signoff $kitname.limits.toml]] $corner]} {
        error "corner $corner is not in signoff/$kitname.limits.toml"
    }
    file delete -force $folder
    file mkdir $folder/extraction $folder/netlists $folder/runs
    # wiring::measure wants the sizes inside the project, so the run folder holds a copy
    set copy [file join $folder $cell.sizes.tcl]
    file copy $sizes_path $copy

    # SCHEMATIC AND EXTRACTION
    set netlists $folder/netlists
    write_text $netlists/schematic.spice [netlist::write $sizes boosted]
    draw $copy $folder/extraction
    wiring::measure $copy $folder/extraction
    file copy $folder/extraction/extracted.spice $netlists/extracted.spice

    # NETLISTS
    # Label, cell netlist, deck and sources of each run; the schematic runs are the shortest, so they go last
    set names [path_names $sizes]
    deck {} $netlists/bench.sp
    deck {} $netlists/bench_second.sp $second_input
    foreach view {extracted schematic} {
        set sources($view) [instrument $sizes $netlists/$view.spice $netlists/${view}_paths.spice]
        deck $sources($view) $netlists/${view}_paths.sp
        set path_runs($view) [list ${view}_paths $netlists/${view}_paths.spice $netlists/${view}_paths.sp $sources($view)]
    }
    set selections [list all_zero all 0 halved all 0.5]
    foreach group [dict keys $groups] {
        lappend selections zero_$group $group 0
    }
    set decks [list $netlists/bench.sp "" $netlists/bench_second.sp _second]
    set runs [list $path_runs(extracted) {*}[wiring_runs $sizes $netlists/extracted.spice $netlists $selections $decks] \
        $path_runs(schematic) [list schematic $netlists/schematic.spice $netlists/bench.sp {}]]
    set figures [run_all $runs $kitname $corner $folder/runs]

    # RESULT
    # Runs at the second input keep their suffix in decisions and lose it in energies_second
    set energies [dict create]
    set energies_second [dict create]
    dict for {label values} $figures {
        if {[regexp {^(.*)_second$} $label -> name]} {
            dict set energies_second $name [dict get $values energy_fj]
        } else {
            dict set energies $label [dict get $values energy_fj]
        }
    }
    set result [dict create sizes $sizes_path measured_sizes $copy corner $corner window [window] \
        input [bench_input] second_input $second_input energies $energies energies_second $energies_second \
        decisions [dict map {label values} $figures {dict get $values decision}]]
    foreach view {schematic extracted} {
        dict set result paths_$view [paths $names $sources($view) [dict get $figures ${view}_paths]]
    }
    dict set result groups [shares $energies [dict keys $groups]]
    dict set result groups_second [shares $energies_second [dict keys $groups]]
    set lines [list "# tclsh sizer/energy_split.tcl measure $sizes_path $corner $folder" $result]
    write_text $folder/measured.tcl [join $lines \n]\n
    return $result
}

# A result that measure wrote
proc energy_split::load {path} {
    if {![file readable $path]} {
        error "measured split $path: not found"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] != 2 || ![string match "# tclsh sizer/energy_split.tcl measure *" [lindex $lines 0]]} {
        error "measured split $path: not the two lines that energy_split::measure writes"
    }
    set result [lindex $lines 1]
    if {[catch {dict size $result}]} {
        error "measured split $path: the second line is no dict"
    }
    foreach key {sizes measured_sizes corner window input second_input energies energies_second decisions
            paths_schematic paths_extracted groups groups_second} {
        if {![dict exists $result $key]} {
            error "measured split $path: no $key"
        }
    }
    return $result
}

# ------------------------------------------------------------------------------------------------ MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4 || [lindex $argv 0] ne "measure"} {
        puts stderr "usage: energy_split.tcl measure SIZES CORNER FOLDER"
        exit 2
    }
    lassign $argv -> sizes_path corner folder
    if {[catch {energy_split::measure $sizes_path $corner $folder} result]} {
        puts stderr "energy_split.tcl: $result"
        exit 1
    }
    foreach key {paths_schematic paths_extracted groups groups_second energies energies_second} {
        dict for {name value} [dict get $result $key] {
            puts [format "%-16s %-20s %9.2f fJ" $key $name $value]
        }
    }
    dict for {label output} [dict get $result decisions] {
        puts [format "%-16s %-20s %9s" decisions $label $output]
    }
}
