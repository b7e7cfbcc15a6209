#!/usr/bin/env tclsh
# Runs the cases of every tests/test_*.tcl against the known misses in tests/misses

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# KNOWN MISSES
# One case name per line, then its reason; blank lines and lines starting with # are skipped
set misses [dict create]
if {[file exists tests/misses]} {
    set channel [open tests/misses]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

# FRAMEWORK
# Defined inside each file's own interpreter, so that uplevel in the helpers reaches the case body
set framework {
    set ::passed 0
    set ::failed 0
    set ::seen {}

    proc test {name body} {
        if {$name in $::seen} {
            puts "FAIL $name: case name used twice"
            incr ::failed
            return
        }
        lappend ::seen $name
        set broken [catch {uplevel #0 $body} message]
        set message [string map {\n " "} $message]
        set listed [dict exists $::misses $name]
        if {$broken && $listed} {
            puts "miss $name: [dict get $::misses $name] (fails with: $message)"
        } elseif {$broken} {
            puts "FAIL $name: $message"
            incr ::failed
        } elseif {$listed} {
            puts "FAIL $name: listed in tests/misses but passes"
            incr ::failed
        } else {
            puts "pass $name"
            incr ::passed
        }
        flush stdout
    }

    proc expect {condition {reason ""}} {
        if {![uplevel 1 [list expr $condition]]} {
            error [expr {$reason ne "" ? $reason : "expected $condition"}]
        }
    }

    proc expect_error {pattern body} {
        if {![catch {uplevel 1 $body} message]} {
            error "no error, expected one matching '$pattern'"
        }
        if {![string match -nocase $pattern $message]} {
            error "error '$message' does not match '$pattern'"
        }
        return $message
    }

    proc read_file {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_file {path text} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
}

# FILES
set passed 0
set failed 0
set seen {}
# A word on the command line runs only the files whose names hold it, and then known misses of other files
# are not looked for
set only [lindex $argv 0]
foreach path [lsort [glob -nocomplain tests/test_*$only*.tcl]] {
    set child [interp create]
    interp eval $child [list set ::misses $misses]
    interp eval $child $framework
    # A file that stops before its end fails as a case of its own
    if {[catch {interp eval $child [list source $path]} message]} {
        puts "FAIL $path: stopped with: [string map {\n " "} $message]"
        incr failed
    }
    incr passed [interp eval $child {set ::passed}]
    incr failed [interp eval $child {set ::failed}]
    lappend seen {*}[interp eval $child {set ::seen}]
    interp delete $child
}
foreach name [dict keys $misses] {
    if {$only eq "" && $name ni $seen} {
        puts "FAIL $name: listed in tests/misses but no such case"
        incr failed
    }
}
if {![llength $seen]} {
    puts "FAIL tests: no case found"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
