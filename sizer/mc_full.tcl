#!/usr/bin/env tclsh
# Offset Monte Carlo of 500 samples outside CI: the signoff runs and their logs

set mc_full_here [file dirname [file normalize [info script]]]
source [file join $mc_full_here montecarlo.tcl]
source [file join $mc_full_here predictions.tcl]
source [file join $mc_full_here mc_full_fresh.tcl]

namespace eval mc_full {
    variable samples 500
    variable seed 1221
    variable corners {tt ss_cold}
    variable tsv_header "sample\tseed\toffset_mv\treason"
}

# RUNS
# "extracted" where the kit's signoff configuration names a layout, "schematic" where its layout is ""
proc mc_full::netlist {kit root} {
    set path [file join $root signoff $kit.toml]
    set text [text $path]
    set found [regexp -all -inline -line {^layout\s*=\s*"([^"]*)"\s*$} $text]
    if {[llength $found] != 2} {
        error "$path: expected one line 'layout = \"...\"', found [expr {[llength $found] / 2}]"
    }
    return [expr {[lindex $found 1] eq "" ? "schematic" : "extracted"}]
}

proc mc_full::commit {root} {
    return [exec git -C $root describe --always --dirty]
}

proc mc_full::command {kit corner folder jobs count} {
    variable seed
    return [list signoff sim signoff/$kit.toml offset --corner $corner --samples $count --seed $seed --out $folder \
        -j $jobs]
}

# One signoff sim of COUNT samples into FOLDER, read into FOLDER/samples.tsv and FOLDER/record.tcl; runs from root
proc mc_full::run {kit corner folder jobs {count ""}} {
    variable root
    variable samples
    variable seed
    if {$count eq ""} {
        set count $samples
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-j $jobs is not a positive whole number"
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "sample count $count is not a whole number of at least 2"
    }
    if {![regexp {^[a-z0-9_]+$} $corner]} {
        error "corner '$corner' is not a corner name"
    }
    set netlist [netlist $kit $root]
    set before [digests $kit $root]
    set commit [commit $root]
    set command [command $kit $corner $folder $jobs $count]
    file mkdir [file dirname $folder]
    # signoff sim exits 1 when a row is missed, which is a figure here; the samples are judged below
    if {[catch {exec {*}$command > $folder.log 2>@1} message]} {
        lassign $::errorCode kind pid code
        if {$kind ne "CHILDSTATUS" || $code != 1} {
            error "[join $command] stopped: $message; see $folder.log"
        }
    }
    set read [read_run $folder $corner $count]
    if {[digests $kit $root] ne $before} {
        error "sources of $kit changed while signoff sim ran, so the samples rest on no one version"
    }
    write_samples [file join $folder samples.tsv] $read
    set record [dict create kit $kit corner $corner samples $count seed $seed command [join $command] \
        commit $commit netlist $netlist digests $before]
    set channel [open [file join $folder record.tcl] w]
    puts $channel $record
    close $channel
    return $read
}

# READING
# Samples of a signoff sim folder, sorted by seed, as a list of {sample seed value reason}. Every sample folder
# must be there with its seed and its log.
proc mc_full::read_run {folder corner count} {
    set bench_folder [file join $folder spec offset]
    set seeds {}
    foreach path [glob -nocomplain -directory $bench_folder *] {
        if {![regexp "^[set corner]_sample_(\[0-9\]+)\$" [file tail $path] -> sample_seed]} {
            error "$path is not a sample folder of corner $corner"
        }
        lappend seeds $sample_seed
    }
    if {[llength $seeds] != $count} {
        error "$bench_folder holds [llength $seeds] sample folders, not the $count asked"
    }
    set result {}
    set sample 0
    foreach sample_seed [lsort -integer $seeds] {
        incr sample
        set path [file join $bench_folder ${corner}_sample_$sample_seed]
        set deck_seed [deck_seed [file join $path run.sp]]
        if {$deck_seed != $sample_seed} {
            error "$path/run.sp sets the seed $deck_seed, not the folder's $sample_seed"
        }
        lappend result [list $sample $sample_seed {*}[read_log [file join $path run.log]]]
    }
    return $result
}

proc mc_full::deck_seed {path} {
    set text [text $path]
    set found [regexp -all -inline -line {^\.option\s+seed\s*=\s*(\d+)\s*$} $text]
    if {[llength $found] != 2} {
        error "$path: expected one line '.option seed=SEED', found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

# Value in mV and reason of one sample's log: {value ""} or {none reason}
proc mc_full::read_log {path} {
    set text [text $path "log "]
    set lines [regexp -all -inline -line {^offset_mv\s*=.*$} $text]
    if {[llength $lines] > 1} {
        error "$path: offset_mv printed [llength $lines] times"
    }
    set value ""
    if {[llength $lines] && (![regexp {^offset_mv\s*=\s*(\S+)\s*$} [lindex $lines 0] -> value]
            || ![string is double -strict $value])} {
        error "$path: '[lindex $lines 0]' holds no number"
    }
    set wrong [regexp -all -inline -line {^offset:.*$} $text]
    if {$value ne "" && [llength $wrong]} {
        error "$path: printed both offset_mv and '[lindex $wrong 0]'"
    }
    # ngspice's transient fallback leaves the cell away from idle, so its figure is not the bench's
    if {[catch {montecarlo::check_idle $text $path}]} {
        return [list none "transient fallback, not idle"]
    }
    if {$value ne ""} {
        return [list $value ""]
    }
    if {![llength $wrong]} {
        error "$path: no line 'offset_mv = NUMBER' and no line 'offset:', so the sample has no figure"
    }
    set bounds {}
    foreach line $wrong {
        if {![regexp {wrong decision at (-?[0-9.]+) mV$} [string trim $line] -> bound]} {
            error "$path: can't read the line '$line'"
        }
        lappend bounds $bound
    }
    return [list none "wrong decision at [join $bounds { and }] mV"]
}

# SAMPLE LISTS
proc mc_full::write_samples {path samples} {
    variable tsv_header
    set channel [open $path w]
    puts $channel $tsv_header
    foreach entry $samples {
        puts $channel [join $entry \t]
    }
    close $channel
}

# Samples of a samples.tsv; a value of none counts as a sample without a value, and needs its reason
proc mc_full::read_samples {path} {
    variable tsv_header
    set lines [split [string trimright [text $path] \n] \n]
    if {[lindex $lines 0] ne $tsv_header} {
        error "$path: unknown header '[lindex $lines 0]'"
    }
    set result {}
    set seeds {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        lassign $fields sample sample_seed value reason
        set expected [expr {[llength $result] + 1}]
        if {[llength $fields] != 4 || $sample ne $expected || ![string is integer -strict $sample_seed]
                || $sample_seed in $seeds || !([string is double -strict $value] && $reason eq ""
                || $value eq "none" && $reason ne "")} {
            error "$path: can't read the line '$line' as sample $expected"
        }
        lappend seeds $sample_seed
        lappend result [list $sample $sample_seed $value $reason]
    }
    if {[llength $result] < 2} {
        error "$path: [llength $result] samples, a sigma needs at least 2"
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: mc_full.tcl run KIT CORNER FOLDER -j JOBS\n       mc_full.tcl fresh NOTE PENDING"
    set command [lindex $argv 0]
    if {!($command eq "run" && [llength $argv] == 6 && [lindex $argv 4] eq "-j")
            && !($command eq "fresh" && [llength $argv] == 3)} {
        puts stderr $usage
        exit 2
    }
    cd $mc_full::root
    if {[catch {
        if {$command eq "run"} {
            lassign $argv -> kit corner folder -> jobs
            set read [mc_full::run $kit $corner $folder $jobs]
            set without [llength [lsearch -all -index 2 $read none]]
            puts "$kit at $corner: [llength $read] samples, $without without a value, in $folder/samples.tsv"
        } else {
            lassign $argv -> note pending
            puts [join [mc_full::fresh $note $pending $mc_full::root] \n]
        }
    } message]} {
        puts stderr "mc_full.tcl: [string map [list \n "\nmc_full.tcl: "] $message]"
        exit 1
    }
}
