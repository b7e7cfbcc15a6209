# gm/ID tables against separate ngspice runs at other widths and finger counts

source gmid/sweep.tcl
source gmid/report.tcl

set scratch build/tests/gmid_points
file delete -force $scratch

# POINTS
# Each point: kit, device, corner, finger width, fingers, L, VDS, VSB, VGS (magnitudes, on the table grid)
set points {
    nfet_moderate     {sky130 nfet_01v8     tt      1.0 3 0.5  0.9  0   0.7}
    nfet_strong       {sky130 nfet_01v8     tt      1.0 3 0.5  0.9  0   1.2}
    nfet_hot_bulk     {sky130 nfet_01v8     ff_hot  1.0 4 0.25 1.35 0.45 0.9}
    nfet_lvt          {sky130 nfet_01v8_lvt ss_cold 1.0 3 0.15 0.9  0   0.6}
    nfet_lvt_table    {sky130 nfet_01v8_lvt ss_cold 1.0 2 0.15 0.9  0   0.6}
    pfet              {sky130 pfet_01v8     tt      1.0 3 0.5  0.9  0   0.9}
    pfet_lvt          {sky130 pfet_01v8_lvt ss_hot  1.0 3 0.35 0.9  0   0.7}
    nfet_wide_fingers {sky130 nfet_01v8     tt      2.0 2 0.5  0.9  0   0.7}
    lv_nmos           {sg13g2 sg13_lv_nmos  tt      1.0 3 0.25 0.6  0   0.5}
    lv_nmos_cold      {sg13g2 sg13_lv_nmos  ss_cold 1.0 4 0.13 0.9  0.3 0.7}
    lv_pmos           {sg13g2 sg13_lv_pmos  tt      1.0 3 0.25 0.6  0   0.6}
}

# Capacitances at the table's own finger count, in saturation and in the linear region, where the
# intrinsic gate-drain share is large
set capacitance_points {
    nfet_saturated {sky130 nfet_01v8    tt 1.0 2 0.5  0.9  0 0.7}
    pfet_saturated {sky130 pfet_01v8    tt 1.0 2 0.5  0.9  0 0.9}
    nfet_linear    {sky130 nfet_01v8    tt 1.0 2 0.5  0.05 0 1.8}
    pfet_linear    {sky130 pfet_01v8    tt 1.0 2 0.5  0.05 0 1.8}
    lv_nmos_linear {sg13g2 sg13_lv_nmos tt 1.0 2 0.25 0.05 0 1.2}
    lv_pmos_linear {sg13g2 sg13_lv_pmos tt 1.0 2 0.25 0.05 0 1.2}
}

# One deck for each kit and corner: device P<name> for the operating point and devices G and D driven in AC
# at the gate and at the drain, each with sources of its own
proc run_points {kitname corner names} {
    global points capacitance_points scratch
    set kit [sizes::kit $kitname]
    set all [dict merge $points $capacitance_points]
    set lines [list "gm/ID points at $corner" [ngspice::library $kit [dict get [bench::corners signoff/$kitname.limits.toml] $corner process]] \
        ".temp [dict get [bench::corners signoff/$kitname.limits.toml] $corner temp]"]
    set saves {}
    foreach name $names {
        lassign [dict get $all $name] - device - finger_width fingers l vds vsb vgs
        set sign [expr {[dict get $kit models $device type] eq "p" ? -1 : 1}]
        set g [expr {$sign * $vgs}]
        set d [expr {$sign * $vds}]
        set b [expr {-$sign * $vsb}]
        foreach role {P G D} {
            lappend lines [netlist::device $kit $role$name $device "d$role$name g$role$name 0 b$role$name" $finger_width $l $fingers]
            lappend lines "VB$role$name b$role$name 0 $b"
        }
        lappend lines "VDP$name dP$name 0 $d" "VGP$name gP$name 0 $g" \
            "VDG$name dG$name 0 $d" "VGG$name gG$name 0 dc $g ac 1" \
            "VDD$name dD$name 0 dc $d ac 1" "VGD$name gD$name 0 $g"
        set spice [dict get $kit models $device spice]
        set letter [dict get $kit device_letter]
        foreach value [dict get $kit operating_point] {
            lappend saves "@$letter.xp[string tolower $name].$letter$spice\[$value\]"
        }
    }
    lappend lines .control "save all [join $saves]" op
    set values {}
    foreach name $names {
        set spice [dict get $kit models [lindex [dict get $all $name] 1] spice]
        set letter [dict get $kit device_letter]
        foreach value [dict get $kit operating_point] {
            lappend lines "let ${value}_$name = @$letter.xp[string tolower $name].$letter$spice\[$value\]"
            lappend values ${value}_$name
        }
    }
    lappend lines "print [join $values]" "ac lin 1 1e6 1e6" "let omega = 2 * pi * 1e6"
    foreach name $names {
        lappend lines "let cgg_$name = -imag(i(vgg[string tolower $name])) / omega" \
            "let cgd_$name = imag(i(vgd[string tolower $name])) / omega" \
            "let cdd_$name = -imag(i(vdd[string tolower $name])) / omega" \
            "print cgg_$name cgd_$name cdd_$name"
    }
    lappend lines .endc .end
    set folder $scratch/$kitname.$corner
    file mkdir $folder
    write_file $folder/points.sp [join $lines \n]\n
    set log [ngspice::run $kit $folder points.sp]
    set found [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set found [string tolower $name] $value
    }
    return $found
}

# Runs grouped by kit and corner
set groups [dict create]
dict for {name point} [dict merge $points $capacitance_points] {
    dict lappend groups "[lindex $point 0] [lindex $point 2]" $name
}
set measured [dict create]
dict for {group names} $groups {
    if {[catch {run_points {*}$group $names} found]} {
        set found [dict create error $found]
    }
    foreach name $names {
        dict set measured $name $found
    }
}

# Operating-point figures of a point, from the separate run
proc separate {name} {
    global points capacitance_points measured
    set found [dict get $measured $name]
    if {[dict exists $found error]} {
        error [dict get $found error]
    }
    lassign [dict get [dict merge $points $capacitance_points] $name] kitname device - finger_width fingers
    set kit [sizes::kit $kitname]
    set values [lmap value [dict get $kit operating_point] {
        set key [string tolower ${value}_$name]
        if {![dict exists $found $key]} {
            error "the separate run printed no $key"
        }
        dict get $found $key
    }]
    set terms [gmid::terms $kit $values]
    set width [expr {$finger_width * $fingers}]
    set id [dict get $terms id]
    set result [dict create id_w [expr {1e6 * $id / $width}] gm_id [expr {[dict get $terms gm] / $id}]]
    foreach column {cgg cgd cdd} {
        set key [string tolower ${column}_$name]
        if {![dict exists $found $key]} {
            error "the separate run printed no $key"
        }
        dict set result ${column}_w [expr {1e15 * [dict get $found $key] / $width}]
    }
    return $result
}

proc compare {name columns tolerance} {
    global points capacitance_points
    lassign [dict get [dict merge $points $capacitance_points] $name] kitname device corner - - l vds vsb vgs
    set table [gmid::table $kitname $device $corner]
    set figures [separate $name]
    foreach column $columns {
        set expected [dict get $figures $column]
        set value [gmid::lookup $table $column $l $vds $vsb vgs $vgs]
        if {abs($value - $expected) > $tolerance * abs($expected)} {
            error "$column = $value in the table, $expected in the separate run, beyond [expr {100 * $tolerance}] %"
        }
    }
}

# CURRENT AND gm/ID
# Within 2 %, at the table's finger width and another finger count
foreach name [dict keys $points] {
    test gmid.point_$name [list compare $name {id_w gm_id} 0.02]
}

# CAPACITANCES
# Within 10 %, against the AC run of the separate deck: enough to catch a lost overlap or a swapped column.
# The first four points have three or four fingers, whose junctions per width differ from the table's two.
foreach name [concat {nfet_moderate pfet lv_nmos lv_pmos} [dict keys $capacitance_points]] {
    test gmid.capacitance_$name [list compare $name {cgg_w cgd_w cdd_w} 0.10]
}

# fT as gmid/report.tcl works it out, against gm of the separate run over 2 pi Cgg of its AC run
test gmid.transit_frequency_hand {
    set table [gmid::table sky130 nfet_01v8 tt]
    set figures [separate nfet_moderate]
    set gm_w [expr {[dict get $figures gm_id] * [dict get $figures id_w] * 1e-6}]
    set hand [expr {$gm_w / ([dict get $figures cgg_w] * 1e-15) / (2 * acos(-1)) / 1e9}]
    set reported [gmid::transit_frequency $table 0.5 0.9 0 vgs 0.7]
    expect {abs($reported - $hand) < 0.1 * $hand} "fT $reported GHz from the table, $hand GHz by hand"
}
