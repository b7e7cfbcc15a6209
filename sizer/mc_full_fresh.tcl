# Digests of the files that the offset Monte Carlo ran on, and the check of its note against the tree

namespace eval mc_full {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kits {sky130 sg13g2}
    # Section heading of each kit in the note
    variable headings {sky130 SKY130 sg13g2 SG13G2}
    variable first_line "<!-- Written by make mc-full"
}

# FILES
# Files that a kit's runs rest on, relative to root. SKY130 runs the extracted cell, so these are the sizes, the
# bench and the layout generator's sources as the Makefile's LAYOUT_SOURCES. SG13G2 runs the schematic, so these
# are the sizes, the bench and the prerequisites of the Makefile's SG13G2 netlist.
proc mc_full::sources {kit root} {
    switch -- $kit {
        sky130 {
            set files {design/sky130/strongarm_boosted.sizes.tcl benches/offset.sp}
            foreach path [lsort [glob -nocomplain -directory [file join $root layout] *.tcl]] {
                lappend files layout/[file tail $path]
            }
            if {[llength $files] == 2} {
                error "no layout generator sources in [file join $root layout]"
            }
            lappend files sizer/sizes.tcl kits/sky130.tcl
        }
        sg13g2 {
            set files {design/sg13g2/strongarm_boosted.sizes.tcl benches/offset.sp emit/netlist.tcl sizer/sizes.tcl
                kits/sg13g2.tcl}
        }
        default {
            error "kit '$kit' is not one of sky130 and sg13g2"
        }
    }
    return $files
}

# Text of a file, or an error that names it; where says what the file is, and advice what to do
proc mc_full::text {path {where ""} {advice ""}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$where$path: not found[expr {$advice eq "" ? "" : "; $advice"}]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc mc_full::digest {path} {
    if {[catch {package require sha256}]} {
        error "Tcl package sha256 (tcllib) is not installed, so no digest can be taken"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not found"
    }
    return [sha2::sha256 -hex -file $path]
}

# SHA-256 of each source of a kit, as a dict of path to digest
proc mc_full::digests {kit root} {
    set result [dict create]
    foreach path [sources $kit $root] {
        dict set result $path [digest [file join $root $path]]
    }
    return $result
}

# FRESHNESS
# Kits whose row unbuilt:mc_full:KIT stands in the pending list
proc mc_full::listed {pending} {
    variable kits
    set lines [split [text $pending "pending list "] \n]
    set result {}
    foreach line $lines {
        if {![string match "unbuilt:mc_full:*" $line]} continue
        if {![regexp {^unbuilt:mc_full:(\S+)\s+\S} $line -> kit] || $kit ni $kits} {
            error "pending list $pending: '$line' is not 'unbuilt:mc_full:KIT reason' of a kit in $kits"
        }
        lappend result $kit
    }
    return $result
}

# Digests that the note records, as a dict of kit to a dict of path to digest. Each kit's section holds one table
# under a line '| File | SHA-256 |'.
proc mc_full::recorded {note} {
    variable headings
    variable first_line
    set lines [split [text $note] \n]
    if {![string match "$first_line*" [lindex $lines 0]]} {
        error "$note: the first line is not the generator's, so the note is not one that make mc-full wrote"
    }
    set result [dict create]
    set kit ""
    set table 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^## (.*)$} $line -> heading]} {
            set kit ""
            set table 0
            dict for {name title} $headings {
                if {$heading eq $title} {
                    if {[dict exists $result $name]} {
                        error "$note: line $number, a second section $title"
                    }
                    set kit $name
                    dict set result $name [dict create]
                }
            }
        } elseif {$kit ne "" && $line eq "| File | SHA-256 |"} {
            if {[dict size [dict get $result $kit]]} {
                error "$note: line $number, a second table of digests in section [dict get $headings $kit]"
            }
            set table 1
        } elseif {$table == 1} {
            if {$line ne "|---|---|"} {
                error "$note: line $number, '$line' is not the rule of the table of digests"
            }
            set table 2
        } elseif {$table == 2 && [string index $line 0] eq "|"} {
            if {![regexp {^\| `([^`]+)` \| `([0-9a-f]{64})` \|$} $line -> path digest]
                    || [dict exists $result $kit $path]} {
                error "$note: line $number, can't read the digest row '$line'"
            }
            dict set result $kit $path $digest
        } elseif {$table == 2} {
            set table 0
        }
    }
    dict for {kit files} $result {
        if {![dict size $files]} {
            error "$note: section [dict get $headings $kit] has no table of digests"
        }
    }
    return $result
}

# Lines that say how each kit stands; an error names every file that differs from the note while the kit's row is
# off the pending list. The note's paths are relative to root.
proc mc_full::fresh {note pending root} {
    variable kits
    variable headings
    set listed [listed $pending]
    set exists [file exists $note]
    if {$exists} {
        set recorded [recorded $note]
    }
    set lines {}
    set faults {}
    foreach kit $kits {
        set title [dict get $headings $kit]
        if {$kit in $listed} {
            lappend lines "$kit: $pending lists unbuilt:mc_full:$kit, so $note is not held to the files"
            continue
        }
        set advice "run make mc-full, or list unbuilt:mc_full:$kit in $pending"
        if {!$exists} {
            lappend faults "$kit: $note is not there; $advice"
            continue
        }
        if {![dict exists $recorded $kit]} {
            lappend faults "$kit: $note has no section $title; $advice"
            continue
        }
        set files [dict get $recorded $kit]
        set stale {}
        set current [sources $kit $root]
        foreach path $current {
            if {![dict exists $files $path]} {
                lappend stale "$path (not in the note)"
            }
        }
        dict for {path digest} $files {
            set full [file join $root $path]
            if {![file isfile $full]} {
                lappend stale "$path (not found)"
            } elseif {$path ni $current} {
                lappend stale "$path (no longer a source of $kit)"
            } elseif {[digest $full] ne $digest} {
                lappend stale "$path (changed)"
            }
        }
        if {[llength $stale]} {
            lappend faults "$kit: $note ran on other files than these: [join $stale {, }]; $advice"
        } else {
            lappend lines "$kit: [dict size $files] files as $note records them"
        }
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return $lines
}
