# ngspice runs shared by the benches and the gm/ID sweeps: model header, .spiceinit and log checks

source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval ngspice {}

# Library line of a process, with or without mismatch
proc ngspice::library {kit process {mismatch 0}} {
    set key [expr {$mismatch ? "mismatch_sections" : "model_sections"}]
    set sections [dict get $kit $key]
    if {![dict exists $sections $process]} {
        error "kit [dict get $kit name]: no [expr {$mismatch ? "mismatch " : ""}]model section for process $process"
    }
    set path [dict get $kit model_library]
    if {![file readable $path]} {
        error "kit [dict get $kit name]: model library $path not found"
    }
    return ".lib $path [dict get $sections $process]"
}

# The kit's .spiceinit, or its own lines, then one thread for each run
proc ngspice::spiceinit {kit folder} {
    set text ""
    if {[dict exists $kit spiceinit_file]} {
        set path [dict get $kit spiceinit_file]
        if {![file readable $path]} {
            error "kit [dict get $kit name]: the kit's .spiceinit $path not found"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
    }
    if {[dict exists $kit spiceinit]} {
        append text [dict get $kit spiceinit] \n
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "$text\nset num_threads=1\nset ng_nomodcheck"
    close $channel
}

# SIZES
# Every w, l, as, ad, ps and pd of a kit device in a netlist needs the kit's unit, because SG13G2 reads a bare
# number in metres. A bare number there gives time-step failures that look like convergence trouble.
proc ngspice::check_units {kit text source} {
    set unit [dict get $kit length_unit]
    if {$unit eq ""} {
        return
    }
    set models [lmap {name entry} [dict get $kit models] {dict get $entry spice}]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set index 0
    foreach line [split $text \n] {
        incr index
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set device 0
        foreach model $models {
            if {[string tolower $model] in $words} {
                set device 1
            }
        }
        if {!$device} continue
        foreach word $words {
            if {[regexp "^(w|l|as|ad|ps|pd)=($number)\$" $word -> key value]} {
                error "$source line $index: $key=$value has no unit, and kit [dict get $kit name] reads a bare number in metres"
            }
        }
    }
}

# Runs deck in folder with the kit's .spiceinit beside it; returns the log
proc ngspice::run {kit folder deck} {
    spiceinit $kit $folder
    set environment {}
    if {[dict exists $kit environment]} {
        dict for {name value} [dict get $kit environment] {
            lappend environment $name=$value
        }
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec env {*}$environment ngspice -b $deck >& run.log} message]
    cd $here
    set log ""
    if {[file readable [file join $folder run.log]]} {
        set channel [open [file join $folder run.log]]
        set log [read $channel]
        close $channel
    }
    if {$failed} {
        error "ngspice failed in $folder: [string range $message 0 200]"
    }
    # A failed measure is the deck's to judge, so only other errors void the run
    regsub -all -line {^\s*Error: measure\M.*$} $log {} checked
    foreach pattern {{(?m)^\s*Error\M.*$} {(?m)^.*Timestep too small.*$} {(?m)^.*simulation\(s\) aborted.*$} {(?m)^.*no such command.*$} {(?m)^.*Unable to open.*$} {(?m)^.*Too (few|many) parameters.*$} {(?m)^.*could not find a valid modelname.*$}} {
        if {[regexp $pattern $checked line]} {
            error "ngspice in $folder: [string trim $line]"
        }
    }
    if {![regexp {Doing analysis|Transient Analysis|No. of Data Rows} $log]} {
        error "ngspice in $folder ran no analysis"
    }
    return $log
}

# PARALLEL RUNS
# Jobs are {label script}; each script runs in a child tclsh, count at once, and its result comes back under
# its label. Fails with every job that failed, once all have ended.
proc ngspice::parallel {jobs count {log_folder ""}} {
    if {![string is integer -strict $count] || $count < 1} {
        error "parallel runs $count is not a positive whole number"
    }
    set queue $jobs
    set running {}
    set results [dict create]
    set failures {}
    while {[llength $queue] || [llength $running]} {
        if {[llength $queue] && [llength $running] < $count} {
            set queue [lassign $queue job]
            if {[llength $job] != 2} {
                error "job [list $job] is not {label script}"
            }
            lassign $job label body
            if {[dict exists $results $label] || $label in [lmap item $running {lindex $item 0}]} {
                error "job $label is given twice"
            }
            set log [expr {$log_folder eq "" ? "/dev/null" : [file join $log_folder $label.log]}]
            set script "$body\n"
            set wrapped "puts \[list \[catch [list $script] result\] \$result\]"
            lappend running [list $label [open |[list [info nameofexecutable] << $wrapped 2> $log]]]
            continue
        }
        set running [lassign $running item]
        lassign $item label channel
        set output [read $channel]
        if {[catch {close $channel} message]} {
            lappend failures "$label: child stopped: $message"
        } elseif {[catch {llength $output} length] || $length != 2} {
            lappend failures "$label: child printed '[string trim $output]'"
        } elseif {[lindex $output 0]} {
            lappend failures "$label: [lindex $output 1]"
        } else {
            dict set results $label [lindex $output 1]
        }
    }
    if {[llength $failures]} {
        error "runs failed: [join $failures {; }]"
    }
    return $results
}
