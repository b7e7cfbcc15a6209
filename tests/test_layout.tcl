# Layout generator: the sizes it refuses, and sizes just inside each refusal that it draws

set cases tests/cases/layout
set scratch build/tests/layout
file delete -force $scratch
file mkdir $scratch
set magicrc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# One generator run, from generate.tcl under root: exit code, stdout, stderr and the GDS path
# Runs one after another, so that the tests hold one magic run at a time.
proc generate {name sizes {root .}} {
    global scratch magicrc
    set gds build/tests/layout/$name/strongarm_boosted.gds
    set code 0
    set command [list env LAYOUT_SIZES=$sizes LAYOUT_VARIANT=boosted LAYOUT_GDS=$gds \
        magic -dnull -noconsole -rcfile $magicrc [file join $root layout generate.tcl]]
    if {[catch {exec {*}$command > $scratch/$name.out 2> $scratch/$name.err}]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "magic did not run: $::errorCode"
        }
        set code [lindex $::errorCode 2]
    }
    return [list $code [read_file $scratch/$name.out] [read_file $scratch/$name.err] [file join $root $gds]]
}

proc refused {name sizes pattern {root .}} {
    lassign [generate $name $sizes $root] code out errors gds
    expect {$code != 0} "exit 0, expected a refusal"
    if {![string match "*generate.tcl: *$pattern*" $errors]} {
        error "stderr holds no '$pattern': [string range [lsearch -inline [split $errors \n] "generate.tcl: *"] 0 400]"
    }
    expect {![file exists $gds]} "a GDS was written for refused sizes"
}

proc draws {name sizes} {
    lassign [generate $name $sizes] code out errors gds
    if {$code != 0} {
        set line [lsearch -inline [split $errors \n] "generate.tcl: *"]
        error "exit $code: [string range $line 0 400]"
    }
    expect {[file exists $gds] && [file size $gds] > 0} "no GDS at $gds"
    expect {[string match "*LAYOUT strongarm_boosted: *written to*" $out]} "no LAYOUT line on stdout"
}

# A copy of the base with changes {device key value ...}, beside the other scratch files
proc edited {name changes} {
    global cases scratch
    set text [read_file $cases/base.sizes.tcl]
    foreach {device key value} $changes {
        set changed [regsub -line "^(device $device +\\S+ .*\\m$key) \\S+" $text "\\1 $value"]
        if {$changed eq $text} {
            error "base.sizes.tcl has no $key of $device to change to $value"
        }
        set text $changed
    }
    write_file $scratch/$name.sizes.tcl $text
    return $scratch/$name.sizes.tcl
}

# BASE
test layout.base_draws {
    draws base $cases/base.sizes.tcl
}

# UNITS OF THE SINGLE DEVICES
test layout.latch_n_two_units_refused {
    refused latch_n_two_units $cases/latch_n_two_units.sizes.tcl \
        "device latch_n: units 2 is above the 1 unit that the layout draws of it, so LVS would fail"
}

foreach device {latch_p reset_latch reset_drain inverter_n inverter_p} {
    test layout.${device}_two_units_refused [string map [list DEVICE $device] {
        refused DEVICE_two_units [edited DEVICE_two_units {DEVICE units 2}] "device DEVICE: units 2 is above the 1 unit"
    }]
}

test layout.single_units_draw {
    # The base holds every one of these devices at one unit
    set text [read_file $cases/base.sizes.tcl]
    foreach device {latch_n latch_p reset_latch reset_drain inverter_n inverter_p} {
        expect {[regexp -line "^device $device +\\S+ +units 1 " $text]} "base.sizes.tcl has $device at more than one unit"
    }
    draws single_units $cases/base.sizes.tcl
}

# FINGERS OF THE RESETS AND INVERTERS
foreach device {reset_latch reset_drain inverter_n inverter_p} {
    test layout.${device}_two_fingers_refused [string map [list DEVICE $device] {
        refused DEVICE_two_fingers [edited DEVICE_two_fingers {DEVICE fingers 2}] "device DEVICE: fingers 2 is above the 1 finger that the latch block draws"
    }]
}

# INPUT AND BOOST LENGTH
test layout.input_short_refused {
    refused input_short $cases/input_short.sizes.tcl \
        "device input: l 0.255 um is under the layout's 0.26 um: the inner INP gate stubs find no place"
}

test layout.input_at_kit_minimum_refused {
    refused input_minimum [edited input_minimum {input l 0.15 boost l 0.15}] "device input: l 0.15 um is under the layout's 0.26 um"
}

test layout.input_at_least_length_draws {
    draws input_least [edited input_least {input l 0.26 boost l 0.26}]
}

test layout.input_at_three_tenths_draws {
    draws input_three_tenths $cases/base.sizes.tcl
}

# TAIL AGAINST THE INPUT ROWS
test layout.tail_wider_refused {
    refused tail_wider $cases/tail_wider.sizes.tcl \
        "device tail: its row is 13.380 um wide, wider than the 13.370 um of the input rows with their dummies"
}

test layout.tail_grid_four_units_refused {
    refused tail_grid_four_units $cases/tail_grid_four_units.sizes.tcl \
        "device tail: its row is 12.700 um wide, wider than the 12.290 um of the input rows"
}

# No tail can be as wide as the input rows: their half extents end in 5 at the third decimal, the tail's never.
test layout.tail_nearest_narrower_draws {
    draws tail_narrower $cases/tail_narrower.sizes.tcl
}

# GARBLED OR MISSING INPUT
test layout.missing_device_fails {
    refused missing_device $cases/missing_device.sizes.tcl "device reset_drain is missing"
}

test layout.kit_without_input_min_l_fails {
    # A copy of the generator with the margin taken out of its kit
    set root $scratch/no_margin
    file mkdir $root/sizer
    file copy layout kits $root
    file copy sizer/sizes.tcl $root/sizer
    set kit [read_file $root/kits/sky130.tcl]
    set changed [regsub -line {^\s*input_min_l\s.*$} $kit ""]
    expect {$changed ne $kit} "kits/sky130.tcl has no input_min_l line"
    write_file $root/kits/sky130.tcl $changed
    refused no_margin [file normalize $cases/base.sizes.tcl] "kit sky130 has no input_min_l in its layout margins" $root
}
