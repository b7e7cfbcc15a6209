# Offset Monte Carlo of the schematic: many copies of the offset harness in one ngspice run

set montecarlo_here [file dirname [file normalize [info script]]]
source [file join $montecarlo_here .. benches run.tcl]
source [file join $montecarlo_here .. emit netlist.tcl]

namespace eval montecarlo {
    # Copies in one ngspice run. SKY130 draws the mismatch of each device instance on its own, so each copy
    # is one sample. With 20 copies of the committed cell at ss_cold ngspice found no DC point in 12 of 16
    # trials and fell back on its transient ramp, which is not idle, while 10 copies solved every trial at tt
    # and ss_cold. With the search to 18 uV, at tt 40 samples cost 77 CPU-s in runs of 10, 75 s in runs of 20 and
    # 89 s in one run, as a trial of 40 copies took 5.7 s of analysis against 0.95 s for 10 copies (ngspice
    # rusage). The search to 0.5 mV with KLU takes 39 CPU-s for 40 samples in runs of 10, at tt and at ss_cold.
    variable copies_per_run 10
    # Run r (from 1) of seed S takes the ngspice seed 1000 S + r, so no run repeats another seed's draw
    variable seeds_per_seed 1000
}

# DECK
# The harness of benches/offset.sp COUNT times over, searched in lockstep: each tran moves the bisection of
# every copy. ngspice's control language has no arrays of parameter names, so the lines are unrolled here.
proc montecarlo::deck {count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "copy count $count is not a positive whole number"
    }
    set copies {}
    for {set copy 1} {$copy <= $count} {incr copy} {
        lappend copies $copy
    }
    set lines [list "Input offset of $count copies of the StrongARM comparator, searched in lockstep on the first edge after idle"]

    # SETTINGS
    lappend lines "" ".option gmin=1e-17 itl1=1000 klu" ".param vdd=1.8" ".param edge=50p" ".param first_edge=0.1n"
    foreach copy $copies {
        lappend lines ".param vin$copy=0"
    }

    # SOURCES AND CELLS
    lappend lines "" "VDD vdd 0 {vdd}" "VSS vss 0 0" "VCLK clk 0 PULSE(0 {vdd} {first_edge} {edge} {edge} 2n 4n)"
    foreach copy $copies {
        lappend lines "" \
            "VINP$copy inp$copy 0 {0.5*vdd+vin$copy/2}" \
            "VINN$copy inn$copy 0 {0.5*vdd-vin$copy/2}" \
            "XDUT$copy clk inp$copy inn$copy outp$copy outn$copy vdd vss strongarm_boosted" \
            "CLOADP$copy outp$copy 0 20f" \
            "CLOADN$copy outn$copy 0 20f"
    }

    # CONTROL
    lappend lines "" ".control" "set num_threads=1" "optran 1 100 1 100n 10u 0"
    foreach copy $copies {
        lappend lines "set low$copy = -150" "set high$copy = 150" "set flipped$copy = 1"
    }
    # Bounds
    lappend lines "foreach bound -150 150" "  let volts = \$bound * 1e-3" "  set value = \"\$&volts\""
    foreach copy $copies {
        lappend lines "  alterparam vin$copy = \$value"
    }
    lappend lines "  reset" "  tran 1p 1.55n 0 10p"
    foreach copy $copies {
        lappend lines \
            "  meas tran outp_end$copy FIND v(outp$copy) AT=1.5n" \
            "  meas tran outn_end$copy FIND v(outn$copy) AT=1.5n" \
            "  let wrong = (outp_end$copy gt outn_end$copy) eq (\$bound lt 0)" \
            "  if wrong" \
            "    echo \"offset: copy $copy gives the wrong decision at \$bound mV\"" \
            "    set flipped$copy = 0" \
            "  end"
    }
    lappend lines "  destroy all" "end"
    # Halvings; a copy that decided wrong at a bound goes on searching but prints no value
    lappend lines "let step = 0" "while step lt 10"
    foreach copy $copies {
        lappend lines \
            "  let middle = (\$low$copy + \$high$copy) / 2" \
            "  let volts = middle * 1e-3" \
            "  set trial$copy = \"\$&middle\"" \
            "  set value = \"\$&volts\"" \
            "  alterparam vin$copy = \$value"
    }
    lappend lines "  reset" "  tran 1p 1.55n 0 10p"
    foreach copy $copies {
        lappend lines \
            "  meas tran outp_end$copy FIND v(outp$copy) AT=1.5n" \
            "  meas tran outn_end$copy FIND v(outn$copy) AT=1.5n" \
            "  if outp_end$copy gt outn_end$copy" \
            "    set high$copy = \"\$trial$copy\"" \
            "  else" \
            "    set low$copy = \"\$trial$copy\"" \
            "  end"
    }
    lappend lines "  destroy all" "  let step = step + 1" "end"

    # FIGURES
    # The offset is the voltage in series with INP that the cell acts as if it had, so the flip lies at its negative.
    foreach copy $copies {
        lappend lines \
            "if \$flipped$copy" \
            "  let offset_mv = -(\$low$copy + \$high$copy) / 2" \
            "  echo \"offset_mv_$copy = \$&offset_mv\"" \
            "end"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# IDLE
# ngspice's transient fallback stands in for a DC point that it did not find, and leaves the cell away from
# idle, so a run whose log shows it fails
proc montecarlo::check_idle {log where} {
    if {[regexp -line {^.*Transient op started.*$} $log]} {
        set count [regexp -all -line {Transient op started} $log]
        error "$where: ngspice found no DC operating point in $count trials and fell back on its transient ramp, which is not idle; run fewer copies at once"
    }
}

# FIGURES
# Offsets in mV of copies 1 to COUNT from a dict of copy to value, with their sigma (n - 1) and mean
proc montecarlo::figures {values count where} {
    set offsets {}
    set missing {}
    for {set copy 1} {$copy <= $count} {incr copy} {
        if {![dict exists $values $copy]} {
            lappend missing $copy
            continue
        }
        set value [dict get $values $copy]
        if {![string is double -strict $value]} {
            error "$where: copy $copy printed the offset '$value', not a number"
        }
        lappend offsets $value
    }
    if {[llength $missing]} {
        error "$where: copies [join $missing {, }] of $count printed no offset (a wrong decision at a bound of 150 mV, or a failed measure)"
    }
    if {$count < 2} {
        error "$where: a sigma needs at least 2 samples, not $count"
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$offsets] / $count}]
    set squares 0.0
    foreach offset $offsets {
        set squares [expr {$squares + ($offset - $mean) ** 2}]
    }
    return [dict create offsets_mv $offsets sigma_mv [expr {sqrt($squares / ($count - 1))}] mean_mv $mean \
        missing [llength $missing]]
}

# OFFSETS
# COUNT mismatch samples of the schematic at one corner, in runs of copies_per_run copies
proc montecarlo::offsets {sizes corner count seed folder {mismatch 1}} {
    variable copies_per_run
    variable seeds_per_seed
    if {![string is integer -strict $count] || $count < 2} {
        error "sample count $count is not a whole number of at least 2"
    }
    set runs [expr {($count + $copies_per_run - 1) / $copies_per_run}]
    if {$runs >= $seeds_per_seed} {
        error "sample count $count needs $runs runs, more than the [expr {$seeds_per_seed - 1}] that one seed covers"
    }
    if {![string is integer -strict $seed] || $seed < 1 || $seed * $seeds_per_seed + $runs > 2147483647} {
        error "seed $seed is not a whole number from 1 to [expr {(2147483647 - $runs) / $seeds_per_seed}]"
    }
    set kitname [dict get $sizes kit name]
    sizes::kit $kitname
    set corners [bench::corners [file join $sizes::root signoff $kitname.limits.toml]]
    if {![dict exists $corners $corner]} {
        error "corner $corner is not a corner of kit $kitname"
    }
    file delete -force $folder
    file mkdir $folder
    set cell [file join $folder [dict get $sizes cell].spice]
    set channel [open $cell w]
    puts -nonewline $channel [netlist::write $sizes boosted]
    close $channel

    # RUNS
    set values [dict create]
    for {set run 1} {$run <= $runs} {incr run} {
        set first [expr {($run - 1) * $copies_per_run}]
        set size [expr {min($copies_per_run, $count - $first)}]
        set where "offset Monte Carlo at $corner, run $run of $runs in $folder"
        set run_folder [file join $folder run$run]
        file mkdir $run_folder
        set deck [file join $run_folder offsets.sp]
        set channel [open $deck w]
        puts -nonewline $channel [deck $size]
        close $channel
        set run_seed [expr {$seed * $seeds_per_seed + $run}]
        set failed [catch {bench::run $kitname $corner $deck [list $cell] $run_folder $mismatch $run_seed} figures]
        set log ""
        if {[file readable [file join $run_folder run.log]]} {
            set channel [open [file join $run_folder run.log]]
            set log [read $channel]
            close $channel
        }
        if {$failed} {
            # ngspice::run names only the exit when ngspice stops, so the log's first error goes with it
            if {[regexp -line {^\s*Error\M.*$} $log line]} {
                append figures " ([string trim $line])"
            }
            error "$where: $figures"
        }
        check_idle $log $where
        for {set copy 1} {$copy <= $size} {incr copy} {
            if {[dict exists $figures offset_mv_$copy]} {
                dict set values [expr {$first + $copy}] [dict get $figures offset_mv_$copy]
            }
        }
    }
    return [figures $values $count "offset Monte Carlo at $corner in $folder"]
}
