# gm/ID table reader and interpolation

source gmid/sweep.tcl
source gmid/table.tcl
source gmid/mismatch.tcl

set scratch build/tests/gmid_table
file delete -force $scratch
file mkdir $scratch

# SMALL TABLE
# Two lengths, two VDS, two VSB and three VGS points of 0.5 V. At grid indices (i, j, m, k):
#   vt = 0.4 + 0.1 i + 0.01 j + 0.001 m + 0.0001 k, linear along each axis, so interpolation is exact;
#   id_w = 0.01, 1 and 100 uA/um at k = 0, 1, 2, times (1 + i);
#   gm_id = 20, 15 and 5 S/A, plus j; the other columns are 1 + i, 2 + j, 3 + m and 4 + k.
proc small_table {} {
    set lines {
        "# gm/ID table written by tests/test_gmid_table.tcl"
        "# kit sky130" "# device nfet_01v8" "# corner tt" "# process tt" "# vdd 1.0" "# temp 27" "# width 2.0"
        "# fingers 2" "# lengths 0.2 0.4" "# vds 0.1 0.5" "# vsb 0 0.3" "# vgs_step 0.5" "# points 3"
        "# columns l vds vsb vgs id_w gm_id gds_id vt cgg_w cgd_w cdd_w"
    }
    set count 0
    foreach i {0 1} l {0.2 0.4} {
        foreach j {0 1} vds {0.1 0.5} {
            foreach m {0 1} vsb {0 0.3} {
                foreach k {0 1 2} vgs {0 0.5 1} density {0.01 1 100} gm_id {20 15 5} {
                    lappend lines [join [list $l $vds $vsb $vgs [expr {$density * (1 + $i)}] [expr {$gm_id + $j}] \
                        [expr {1 + $i}] [expr {0.4 + 0.1 * $i + 0.01 * $j + 0.001 * $m + 0.0001 * $k}] \
                        [expr {2 + $j}] [expr {3 + $m}] [expr {4 + $k}]] \t]
                    incr count
                }
            }
        }
    }
    lappend lines "# end $count rows"
    return [join $lines \n]\n
}
write_file $scratch/small.tsv [small_table]

# A copy of the small table with one edit
proc edited {name from to} {
    global scratch
    set text [small_table]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "the small table has no '$from' to change"
    }
    write_file $scratch/$name.tsv $changed
    return $scratch/$name.tsv
}

proc near {value expected} {
    if {abs($value - $expected) > 1e-9 * max(1.0, abs($expected))} {
        error "got $value, expected $expected"
    }
}

# GRID POINTS
test gmid.exact_on_grid_points {
    set table [gmid::load $scratch/small.tsv]
    near [gmid::lookup $table vt 0.4 0.5 0.3 vgs 0.5] [expr {0.4 + 0.1 + 0.01 + 0.001 + 0.0001}]
    near [gmid::lookup $table id_w 0.4 0.5 0.3 vgs 1.0] 200
    near [gmid::lookup $table cdd_w 0.2 0.1 0 vgs 0] 4
    near [gmid::lookup $table cgd_w 0.2 0.1 0.3 vgs 0] 4
}

# Unequal weights on every axis, so that two axes swapped give another value
test gmid.multilinear_between_points {
    set table [gmid::load $scratch/small.tsv]
    set expected [expr {0.4 + 0.1 * 0.25 + 0.01 * 0.75 + 0.001 / 3.0 + 0.0001 * 1.5}]
    near [gmid::lookup $table vt 0.25 0.4 0.1 vgs 0.75] $expected
}

# 10 uA/um lies halfway between 1 and 100 in log, so gm/ID is the mean of 15 and 5
test gmid.by_current_density_in_log {
    set table [gmid::load $scratch/small.tsv]
    near [gmid::lookup $table gm_id 0.2 0.1 0 id_w 10] 10
    near [gmid::lookup $table vgs 0.2 0.1 0 id_w 10] 0.75
}

test gmid.by_gm_id_on_the_falling_branch {
    set table [gmid::load $scratch/small.tsv]
    near [gmid::lookup $table vgs 0.2 0.1 0 gm_id 17.5] 0.25
    near [gmid::lookup $table id_w 0.2 0.1 0 gm_id 10] 50.5
}

# JUST OUTSIDE THE GRID
foreach {name arguments pattern} {
    length_below   {vt 0.1999 0.1 0 vgs 0.5}  {l 0.1999 is outside*}
    length_above   {vt 0.4001 0.1 0 vgs 0.5}  {l 0.4001 is outside*}
    vds_above      {vt 0.2 0.5001 0 vgs 0.5}  {vds 0.5001 is outside*}
    vsb_below      {vt 0.2 0.1 -0.0001 vgs 0.5} {vsb -0.0001 is outside*}
    vgs_above      {vt 0.2 0.1 0 vgs 1.0001}  {vgs 1.0001 is outside*}
    density_above  {vt 0.2 0.1 0 id_w 100.01} {id_w 100.01 is outside*}
    density_below  {vt 0.2 0.1 0 id_w 0.0099} {id_w 0.0099 is outside*}
    gm_id_above    {vt 0.2 0.1 0 gm_id 20.01} {gm_id 20.01 is outside*}
    gm_id_below    {vt 0.2 0.1 0 gm_id 4.99}  {gm_id 4.99 is outside*}
    unknown_column {nothing 0.2 0.1 0 vgs 0.5} {no column nothing*}
    unknown_key    {vt 0.2 0.1 0 vth 0.5}     {lookups go by*}
} {
    test gmid.outside_$name [string map [list ARGS $arguments PATTERN $pattern] {
        set table [gmid::load $scratch/small.tsv]
        expect_error {PATTERN} {gmid::lookup $table ARGS}
    }]
}

# BROKEN FILES
test gmid.missing_table_fails {
    expect_error {*not found*} {gmid::load $scratch/no_such.tsv}
}

test gmid.garbled_value_fails {
    expect_error {*'0.40x01' is not a number*} {gmid::load [edited garbled "\t0.4001\t" "\t0.40x01\t"]}
}

test gmid.cut_table_fails {
    set lines [split [string trimright [small_table] \n] \n]
    write_file $scratch/cut.tsv [join [lrange $lines 0 end-5] \n]\n
    expect_error {*no end line*} {gmid::load $scratch/cut.tsv}
}

test gmid.row_lost_before_the_end_line_fails {
    set lines [split [string trimright [small_table] \n] \n]
    write_file $scratch/short.tsv [join [concat [lrange $lines 0 end-2] [lrange $lines end end]] \n]\n
    expect_error {*rows and an end line of*} {gmid::load $scratch/short.tsv}
}

test gmid.row_off_its_grid_point_fails {
    expect_error {*has vds 0.7, expected 0.5*} {gmid::load [edited off_grid "0.2\t0.5\t0\t0\t" "0.2\t0.7\t0\t0\t"]}
}

test gmid.missing_header_key_fails {
    expect_error {*no points in the header*} {gmid::load [edited no_points "# points 3\n" ""]}
}

test gmid.wrong_columns_fail {
    expect_error {*columns*} {gmid::load [edited columns "gm_id gds_id" "gds_id gm_id"]}
}

# REAL TABLES
# Two tables of one device read in either order give the same lookups
test gmid.two_tables_in_either_order {
    set first [gmid::table sky130 nfet_01v8 tt]
    set second [gmid::table sky130 nfet_01v8 ss_cold]
    set a [list [gmid::lookup $first gm_id 0.3 0.9 0 id_w 10] [gmid::lookup $second gm_id 0.3 0.9 0 id_w 10]]
    set second [gmid::table sky130 nfet_01v8 ss_cold]
    set first [gmid::table sky130 nfet_01v8 tt]
    set b [list [gmid::lookup $first gm_id 0.3 0.9 0 id_w 10] [gmid::lookup $second gm_id 0.3 0.9 0 id_w 10]]
    expect {$a eq $b} "$a read one way, $b the other"
    expect {[lindex $a 0] != [lindex $a 1]} "tt and ss_cold give the same gm/ID, [lindex $a 0]"
}

test gmid.every_table_and_fit_built {
    set missing {}
    foreach path [concat [gmid::targets] [gmid::avt_targets]] {
        if {![file exists $path]} {
            lappend missing $path
        }
    }
    expect {![llength $missing]} "not built: $missing"
}

# KITS AND DEVICES
test gmid.unknown_kit_fails {
    expect_error {*kit nokit*} {gmid::table nokit nfet_01v8 tt}
}

test gmid.device_of_another_kit_fails {
    expect_error {*kit sky130 has no device sg13_lv_nmos*} {gmid::table sky130 sg13_lv_nmos tt}
}

test gmid.sweep_of_unknown_kit_fails {
    expect_error {*kit nokit*} {gmid::sweep nokit nfet_01v8 tt $scratch/nokit}
}

test gmid.sweep_of_unknown_corner_fails {
    expect_error {*corner nocorner is not in*} {gmid::sweep sky130 nfet_01v8 nocorner $scratch/nocorner}
}

test gmid.missing_kit_spiceinit_fails {
    set kit [dict create name sg13g2 spiceinit_file $scratch/no_such/.spiceinit]
    file mkdir $scratch/spiceinit
    expect_error {*kit sg13g2: the kit's .spiceinit*not found*} {ngspice::spiceinit $kit $scratch/spiceinit}
}

# Corner sections follow the locked limits: every corner of both kits has a library section
test gmid.every_corner_has_a_section {
    foreach kitname {sky130 sg13g2} {
        set kit [sizes::kit $kitname]
        dict for {name corner} [bench::corners signoff/$kitname.limits.toml] {
            ngspice::library $kit [dict get $corner process]
        }
        ngspice::library $kit tt 1
    }
}

# WRDATA FILES
test gmid.wrdata_garbled_fails {
    write_file $scratch/garbled.txt "v-sweep a b\n0 1.0 2.0\n0.01 1.x 2.0\n"
    expect_error {*'1.x' is not a number*} {gmid::wrdata $scratch/garbled.txt 2 2}
}

test gmid.wrdata_short_fails {
    write_file $scratch/short.txt "v-sweep a b\n0 1.0 2.0\n"
    expect_error {*1 rows, expected 2*} {gmid::wrdata $scratch/short.txt 2 2}
}

test gmid.wrdata_missing_fails {
    expect_error {*wrote no*} {gmid::wrdata $scratch/no_such.txt 2 2}
}
