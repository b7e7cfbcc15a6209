# Netlist writer

source emit/netlist.tcl

set good design/sky130/attempts/first.sizes.tcl
set scratch build/tests/netlist
file delete -force $scratch
file mkdir $scratch

# Instance prefix and the device it is made of
set made_of {
    TAIL tail  INP input  INN input  BOOSTP boost  BOOSTN boost
    LATCHNP latch_n  LATCHNN latch_n  LATCHPP latch_p  LATCHPN latch_p
    RESETLP reset_latch  RESETLN reset_latch  RESETDP reset_drain  RESETDN reset_drain
    INVNP inverter_n  INVNN inverter_n  INVPP inverter_p  INVPN inverter_p
}

# Instance lines of a netlist as a dict of name to {nets model parameters}
proc instances {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[string index $line 0] ne "X"} continue
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        dict set found [lindex $words 0] [list [lrange $words 1 4] [lindex $words 5] [lrange $words 6 end]]
    }
    return $found
}

# Nets of the first instance with this prefix
proc nets {found prefix} {
    foreach name [list X$prefix X${prefix}_1] {
        if {[dict exists $found $name]} {
            return [lindex [dict get $found $name] 0]
        }
    }
    error "no instance X$prefix in the netlist"
}

set sizes [sizes::read $good]
set boosted [netlist::write $sizes boosted]
set standard [netlist::write $sizes standard]

# BOOSTED
test netlist.boosted_ports {
    expect {[regexp -line {^\.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS$} $boosted]}
    expect {[regexp -line {^\.ends strongarm_boosted$} $boosted]}
}

test netlist.boosted_instance_count_per_device {
    set found [instances $boosted]
    set total 0
    foreach {prefix device} $made_of {
        set units [dict get $sizes devices $device units]
        set model [dict get $sizes kit models [dict get $sizes devices $device model] spice]
        set names [lsearch -all -inline -regexp [dict keys $found] "^X$prefix\(_\[0-9\]+\)?\$"]
        expect {[llength $names] == $units} "$prefix has [llength $names] instances, $device has $units units"
        foreach name $names {
            expect {[lindex [dict get $found $name] 1] eq $model} "$name is not $model"
        }
        incr total $units
    }
    expect {[dict size $found] == $total} "[dict size $found] instances, expected $total"
}

test netlist.boosted_nets {
    set found [instances $boosted]
    foreach {prefix expected} {
        TAIL     {TAIL CLK VSS VSS}
        INP      {DP INP TAIL VSS}
        INN      {DN INN TAIL VSS}
        BOOSTP   {DP CLK TAIL VSS}
        BOOSTN   {DN CLK TAIL VSS}
        LATCHNP  {LP LN DP VSS}
        LATCHNN  {LN LP DN VSS}
        LATCHPP  {LP LN VDD VDD}
        LATCHPN  {LN LP VDD VDD}
        RESETLP  {LP CLK VDD VDD}
        RESETDN  {DN CLK VDD VDD}
        INVNP    {OUTP LP VSS VSS}
        INVPP    {OUTP LP VDD VDD}
        INVNN    {OUTN LN VSS VSS}
        INVPN    {OUTN LN VDD VDD}
    } {
        set nets [nets $found $prefix]
        expect {$nets eq $expected} "X$prefix has nets $nets, expected $expected"
    }
}

test netlist.boosted_sizes {
    set found [instances $boosted]
    set input [dict get $sizes devices input]
    set width [format %.6g [expr {[dict get $input w] * [dict get $input fingers]}]]
    set parameters [lindex [dict get $found XINP_1] 2]
    foreach expected [list w=$width l=[dict get $input l] nf=[dict get $input fingers]] {
        expect {$expected in $parameters} "XINP_1 lacks $expected"
    }
}

# STANDARD
test netlist.standard_name_and_boost_gates {
    expect {[regexp -line {^\.subckt strongarm_standard CLK INP INN OUTP OUTN VDD VSS$} $standard]}
    expect {[regexp -line {^\.ends strongarm_standard$} $standard]}
    expect {![string match *strongarm_boosted* $standard]}
    set found [instances $standard]
    foreach name [dict keys $found] {
        set nets [lindex [dict get $found $name] 0]
        if {[string match XBOOSTP* $name]} {
            expect {$nets eq {DP INP TAIL VSS}} "$name has nets $nets"
        } elseif {[string match XBOOSTN* $name]} {
            expect {$nets eq {DN INN TAIL VSS}} "$name has nets $nets"
        }
    }
    expect {[llength [lsearch -all [dict keys $found] XBOOST*]] == 2 * [dict get $sizes devices boost units]}
}

test netlist.standard_differs_only_in_boost_gates {
    set boosted_found [instances $boosted]
    set standard_found [instances $standard]
    expect {[lsort [dict keys $boosted_found]] eq [lsort [dict keys $standard_found]]}
    dict for {name row} $boosted_found {
        if {[string match XBOOST* $name]} {
            set row [lreplace $row 0 0 [lreplace [lindex $row 0] 1 1 *]]
            set other [dict get $standard_found $name]
            set other [lreplace $other 0 0 [lreplace [lindex $other 0] 1 1 *]]
            expect {$row eq $other} "$name differs beyond its gate"
        } else {
            expect {$row eq [dict get $standard_found $name]} "$name differs"
        }
    }
}

# COMMAND LINE
test netlist.cli_writes_the_boosted_netlist {
    exec tclsh emit/netlist.tcl $good boosted $scratch/cli/strongarm_boosted.spice
    expect {[read_file $scratch/cli/strongarm_boosted.spice] eq $boosted}
}

test netlist.cli_unknown_variant_fails {
    set output $scratch/cli_unknown/strongarm.spice
    expect_error {*usage*} {exec tclsh emit/netlist.tcl $good folded $output}
    expect {![file exists $output]} "the CLI wrote $output"
}

test netlist.cli_bad_sizes_file_fails {
    set output $scratch/cli_nokit/strongarm.spice
    expect_error {*kit nokit*} {exec tclsh emit/netlist.tcl tests/cases/sizes/nokit.tcl boosted $output}
    expect {![file exists $output]} "the CLI wrote $output"
}
