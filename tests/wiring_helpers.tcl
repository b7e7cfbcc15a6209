# Cases and helpers shared by the wiring test files; each sets scratch before it sources this

source sizer/wiring.tcl

set good design/sky130/attempts/first.sizes.tcl
set cases tests/cases/wiring
set committed_table sizer/wiring/sky130.tsv
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "$value, expected $expected within $tolerance"
    }
}

# A copy of the committed table with one edit, as sky130.tsv in a folder of its own
proc edited_table {name from to} {
    global committed_table scratch
    set text [read_file $committed_table]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "$committed_table has no '$from' to change"
    }
    write_file $scratch/$name/sky130.tsv $changed
    return $scratch/$name
}

# Capacitance in fF from the table in folder, or from the lending table there for a kit that borrows
proc from_folder {folder sizes node {kitname sky130}} {
    set saved $wiring::folder
    set wiring::folder $folder
    try {
        return [expr {1e15 * [wiring::capacitance $kitname $sizes $node]}]
    } finally {
        set wiring::folder $saved
    }
}

# Sizes through the reader's checks, from a sizes file with changes {device key value ...}
proc changed_sizes {name from changes} {
    global scratch
    set lines {}
    foreach line [split [string trimright [read_file $from] \n] \n] {
        foreach {device key value} $changes {
            if {[regexp "^device $device " $line]} {
                regsub "(\\m$key) \\S+" $line "\\1 $value" line
            }
        }
        lappend lines $line
    }
    write_file $scratch/$name.sizes.tcl [join $lines \n]\n
    return [sizes::read $scratch/$name.sizes.tcl]
}

# A measured nodes file with one edit
proc edited_nodes {name from to} {
    global cases scratch
    set text [read_file $cases/held_aside.nodes.tsv]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "held_aside.nodes.tsv has no '$from' to change"
    }
    write_file $scratch/$name.nodes.tsv $changed
    return $scratch/$name.nodes.tsv
}

# The first row of the committed table for a pair
proc table_line {net partner} {
    global committed_table
    return [lindex [regexp -inline -line "^$net\t$partner\t.*\$" [read_file $committed_table]] 0]
}

# Variants that the committed table was fitted on
proc fitted_variants {} {
    global committed_table
    set first [lindex [split [read_file $committed_table] \n] 0]
    return [regexp -all -inline {\S+\.sizes\.tcl} $first]
}

set sizes [sizes::read $good]
