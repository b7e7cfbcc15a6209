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
