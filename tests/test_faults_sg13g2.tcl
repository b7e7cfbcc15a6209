# Faults of SG13G2 that need no layout: each patch, applied to a copy, changes the netlist that signoff reads

set scratch build/tests/faults_sg13g2
file delete -force $scratch
file mkdir $scratch
set parts {emit sizer kits design layout tests/faults}

# Patches of the configuration's fault entries that a bench must catch, each once
proc fault_patches {config} {
    set channel [open $config]
    set text [read $channel]
    close $channel
    set patches {}
    foreach entry [lrange [split [regsub -all {\[\[fault\]\]} $text \x01] \x01] 1 end] {
        if {![regexp -line {^fails = "spec:} $entry]} continue
        if {![regexp -line {^patch = "([^"]+)"} $entry -> patch]} {
            error "a fault entry of $config has no patch"
        }
        lappend patches $patch
    }
    if {![llength $patches]} {
        error "$config lists no fault that a bench must catch"
    }
    return [lsort -unique $patches]
}

# A copy of the parts that the netlist needs, with patch applied when given; returns the SG13G2 netlist
proc netlist_of {name patch} {
    global scratch parts
    set tree [file normalize $scratch/$name]
    foreach part $parts {
        file mkdir [file dirname $tree/$part]
        file copy $part $tree/$part
    }
    if {$patch ne ""} {
        exec patch -p1 -s -d $tree -i [file normalize $patch]
    }
    exec tclsh $tree/emit/netlist.tcl $tree/design/sg13g2/strongarm_boosted.sizes.tcl boosted $tree/netlist.spice
    set channel [open $tree/netlist.spice]
    set text [read $channel]
    close $channel
    return $text
}

test faults.sg13g2_entries_listed {
    set patches [fault_patches signoff/sg13g2.toml]
    expect {"tests/faults/tail_quarter_sg13g2.patch" in $patches && "tests/faults/boost_min_width.patch" in $patches} \
        "the SG13G2 faults are $patches"
}

test faults.sg13g2_patches_change_the_netlist {
    set clean [netlist_of clean ""]
    set index 0
    foreach patch [fault_patches signoff/sg13g2.toml] {
        set faulted [netlist_of fault[incr index] $patch]
        expect {$faulted ne $clean} "$patch leaves the SG13G2 netlist as it was"
    }
}

test faults.sg13g2_tail_quarter_quarters_the_tail {
    set clean [netlist_of tail_clean ""]
    set faulted [netlist_of tail_quarter tests/faults/tail_quarter_sg13g2.patch]
    regexp {XTAIL_1 \S+ \S+ \S+ \S+ sg13_lv_nmos w=([0-9.]+)u} $clean -> before
    regexp {XTAIL_1 \S+ \S+ \S+ \S+ sg13_lv_nmos w=([0-9.]+)u} $faulted -> after
    expect {abs($after * 4 - $before) < 1e-9} "the tail went from $before to $after um"
}

test faults.sg13g2_boost_min_width_draws_one_minimum_finger {
    set faulted [netlist_of boost_min_width tests/faults/boost_min_width.patch]
    set boosts [regexp -all -inline -line {^XBOOST\S+ .*$} $faulted]
    expect {[llength $boosts] > 0}
    foreach line $boosts {
        expect {[string match {* w=0.15u l=* ng=1} $line]} "boost line '$line'"
    }
}

test faults.missing_patch_fails {
    expect_error {*} {netlist_of missing tests/faults/no_such.patch}
}
