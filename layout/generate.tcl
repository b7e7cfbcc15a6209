# Magic layout generator of the StrongARM comparator, from a sizes file

namespace eval layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Left-half nets and their mirrors
    variable mirror {DP DN DN DP LP LN LN LP OUTP OUTN OUTN OUTP INP INN INN INP}
}
source [file join $layout::root sizer sizes.tcl]
source [file join $layout::root layout shapes.tcl]
source [file join $layout::root layout devices.tcl]
source [file join $layout::root layout rows.tcl]
source [file join $layout::root layout tracks.tcl]
source [file join $layout::root layout channels.tcl]
source [file join $layout::root layout columns.tcl]
source [file join $layout::root layout latch.tcl]
source [file join $layout::root layout latch_wiring.tcl]
source [file join $layout::root layout refusals.tcl]

# ------------------------------------------------------------------------------------------------ SETUP

proc layout::setup {sizes_path variant} {
    variable sizes [sizes::read $sizes_path]
    variable kit [dict get $sizes kit]
    foreach key {layout_rules layout_layers layout_margins layout_generators grid guard_ring_width} {
        if {![dict exists $kit $key]} {
            error "kit [dict get $kit name] has no $key in its LAYOUT RULES"
        }
    }
    variable rules [dict get $kit layout_rules]
    variable layers [dict get $kit layout_layers]
    variable margins [dict get $kit layout_margins]
    variable generators [dict get $kit layout_generators]
    variable grid [dict get $kit grid]
    variable ring_width [dict get $kit guard_ring_width]
    if {$variant ni {boosted standard}} {
        error "variant $variant: boosted or standard"
    }
    variable top [dict get $sizes cell]
    if {$variant eq "standard"} {
        set top [string map {boosted standard} $top]
    }
    # Boost gates routed as BOOST_CLK, joined to CLK in one place (BOOST GATES TO CLK)
    variable variant_name $variant
    variable boost_gates [expr {$variant eq "standard" ? {INP INN} : {BOOST_CLK BOOST_CLK}}]
    foreach key {device_gap centre_gap ring_gap} {
        if {[margin $key] < [rule diff_space] - 1e-6} {
            error "layout margin $key [margin $key] um is under the diffusion spacing [rule diff_space] um"
        }
    }
    check_generator
    refuse_sizes
}

# Rule table against the kit's generator
proc layout::check_generator {} {
    variable generators
    set kit_namespace [dict get $generators namespace]
    if {[catch {set ruleset [set ${kit_namespace}::ruleset]}]} {
        error "the kit's Magic device generators (${kit_namespace}::ruleset) are not loaded: run with the kit's magicrc"
    }
    foreach {ours theirs} {gate_to_diffcont gate_to_diffcont gate_to_polycont_n gate_to_polycont
                           gate_extension gate_extension contact contact_size contact_poly poly_surround
                           contact_li metal_surround diff_surround diff_surround} {
        if {abs([rule $ours] - [dict get $ruleset $theirs]) > 1e-6} {
            error "kit rule $ours is [rule $ours] um but the kit's generator uses [dict get $ruleset $theirs] um"
        }
    }
}

# ------------------------------------------------------------------------------------------------ CELL

proc layout::build {gds_path} {
    variable top
    variable draft
    variable shapes {}
    variable windows {}
    variable columns
    variable ring_x
    variable ring_width

    set draft ${top}_draft
    cellname create $draft
    load $draft

    # FLOORPLAN IN X
    set inputs [input_rows]
    set block [latch_rows]
    set rows [dict create tail [tail_row] input_a [dict get $inputs A] input_b [dict get $inputs B] \
        latch [dict get $block latch] pmos [dict get $block pmos]]
    refuse_rows $rows
    variable latch_floor 0
    variable latch_risers [riser_positions [dict get $rows pmos]]
    # Row sides facing each channel
    set channels {
        channel0 {{} {tail down}}
        channel1 {{tail up} {input_a down}}
        channel2 {{input_a up} {input_b down}}
        channel3 {{input_b up} {latch down}}
    }
    set x2 0
    dict for {name row} $rows {
        lassign [extent $row] row_left row_right
        set x2 [expr {max($x2, -$row_left, $row_right)}]
    }
    lassign [extent [dict get $rows pmos]] pmos_left pmos_right
    set well_x [expr {max(-$pmos_left, $pmos_right) + [rule nwell_pdiff]}]

    # Wire keys of each channel
    # CLK also reaches the top of the latch block, which counts as one more channel for its column.
    variable channel_index {}
    set channel_keys {}
    dict for {channel sides} $channels {
        dict set channel_index $channel [dict size $channel_index]
        set keys {}
        foreach side $sides {
            if {![llength $side]} continue
            lassign $side rowname facing
            foreach pin [row_pins $rowname [dict get $rows $rowname] $facing] {
                lappend keys [key_of [dict get $pin net] [dict get $pin x]]
            }
        }
        dict set channel_keys $channel [lsort -unique $keys]
    }
    dict set channel_keys block CLK
    variable connections [plan_connections $channel_keys]
    variable column_spans [dict get $connections spans]
    set columns [assign_columns $column_spans]
    # CLK column outside the latch block
    set clock_x [grid_up [expr {max([lindex [dict get $columns CLK] 1], $x2 + [column_half] + [rule m3_space])}]]
    dict set columns CLK [list -$clock_x $clock_x]
    set ring_inner [grid_up [expr {max($x2 + [margin ring_gap], $well_x + [rule nwell_ptap] + [margin ring_gap], $clock_x + [column_half] + [margin ring_gap])}]]
    set ring_x [expr {$ring_inner + $ring_width / 2.0}]

    # FLOORPLAN IN Y, CHANNEL BY CHANNEL
    set y $ring_width
    set plans {}
    set below {}
    foreach {channel sides} $channels {
        lassign $sides lower upper
        # Row above at y 0, only x matters
        set above {}
        if {[llength $upper]} {
            lassign $upper rowname facing
            set row [dict get $rows $rowname]
            set shifted {}
            foreach segment $row {
                dict set segment y 0
                lappend shifted $segment
            }
            set above [row_pins $rowname $shifted $facing]
        }
        set plan [route $channel $below $above $y]
        set y [dict get $plan y_top]
        if {[llength $upper]} {
            set row [dict get $rows $rowname]
            if {$rowname eq "latch"} {
                set y_next [place_latch_row row $y]
            } else {
                set y_next [place_row row $y]
            }
            dict set rows $rowname $row
            # Row above placed
            set id [dict get $plan first_above]
            foreach pin [row_pins $rowname $row $facing] {
                dict set pin id $id
                dict set plan pins $id $pin
                incr id
            }
            set below [pins_of $row [expr {$facing eq "down" ? "up" : "down"}]]
            set y $y_next
        }
        lappend plans $plan
        if {[info exists ::env(LAYOUT_DEBUG)]} {
            puts "CHANNEL $channel y [format %.3f [dict get $plan y_bottom]] to [format %.3f [dict get $plan y_top]], tracks [dict get $plan assignment], twists [dict get $plan twists]"
            foreach stub [dict get $plan stubs] { puts "  stub $stub" }
        }
    }

    # PMOS ROW, N-WELL AND ITS TAP
    set pmos [dict get $rows pmos]
    set latch_segment [lindex [dict get $rows latch] 0]
    set well_y1 [expr {[place_pmos_row pmos $y [gate_level $latch_segment]] - [rule nwell_pdiff]}]
    dict set rows pmos $pmos
    set tap_y1 [pmos_top $pmos]
    set tap_y2 [expr {$tap_y1 + [rule tap_width]}]
    set ntap_y [expr {($tap_y1 + $tap_y2) / 2.0}]
    set well_y2 [expr {$tap_y2 + [rule nwell_ntap]}]
    set tap_x [expr {$well_x - [rule nwell_ntap]}]
    well_tap [expr {-$tap_x}] $tap_y1 $tap_x $tap_y2
    rectangle nwell [expr {-$well_x}] $well_y1 $well_x $well_y2
    if {$well_y1 - $y < [rule nwell_ndiff] - 1e-9} {
        error "the n-well comes within [rule nwell_ndiff] um of the latch NMOS"
    }

    # DEVICES
    dict for {name row} $rows {
        foreach segment $row {
            place_device $segment
        }
    }
    dict for {name row} $rows {
        foreach segment $row {
            draw_gates $segment
        }
    }
    set block [latch_wiring $rows $ntap_y -$clock_x $ring_x]

    # ROUTING
    set spans {}
    foreach plan $plans {
        dict set spans [dict get $plan name] [draw_channel $plan]
    }
    # Metal3 columns
    set half [column_half]
    dict for {key xs} $columns {
        set levels {}
        foreach plan $plans {
            foreach wire [dict get $plan wires] {
                if {[dict get $wire key] eq $key} {
                    lappend levels [lindex [dict get $plan levels] [dict get $plan assignment $key]]
                }
            }
        }
        if {$key eq "CLK"} { lappend levels [dict get $block clock_level] }
        set reach [expr {[rule via2] / 2.0 + [rule via2_m3_end]}]
        foreach x $xs {
            rectangle m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$levels] - $reach}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$levels] + $reach}]
        }
    }
    variable centroid_report [centroids [dict create A [dict get $rows input_a] B [dict get $rows input_b]]]

    variable variant_name
    if {$variant_name eq "boosted"} {
        boost_gates_to_clk $plans
    }

    # GUARD RING
    set ring_top [grid_up [expr {$well_y2 + [rule nwell_ptap] + [margin ring_gap]}]]
    set outer [expr {$ring_inner + $ring_width}]
    guard_ring [expr {-$outer}] 0 $outer [expr {$ring_top + $ring_width}]
    variable bbox [list [expr {-$outer}] 0 $outer [expr {$ring_top + $ring_width}]]

    # PORTS
    label_on VSS m1 -1 0 1 $ring_width
    label_on VDD m1 -1 $tap_y1 1 $tap_y2
    dict for {net box} [dict get $block outputs] {
        label_on $net m2 {*}$box
    }
    foreach {net channel} {CLK channel0 INP channel2 INN channel2} {
        set found 0
        dict for {key span} [dict get $spans $channel] {
            if {[net_of $key] eq $net && !$found} {
                label_on $net m2 {*}$span
                set found 1
            }
        }
        if {!$found} {
            error "port $net has no track in channel $channel to carry its label"
        }
    }

    # FLAT GDS
    select clear
    flatten $top
    load $top
    file mkdir [file dirname $gds_path]
    gds write $gds_path
}

# BOOST GATES TO CLK
# The boost gates' own track (BOOST_CLK) crosses the CLK column, and this via2 alone joins them.
proc layout::boost_gates_to_clk {plans} {
    variable columns
    set joined 0
    foreach plan $plans {
        foreach wire [dict get $plan wires] {
            if {[dict get $wire net] ne "BOOST_CLK"} continue
            set y [lindex [dict get $plan levels] [dict get $plan assignment [dict get $wire key]]]
            via2 [dict get $columns CLK] $y
            incr joined
        }
    }
    if {$joined != 1} {
        error "the boost gates' track should meet the CLK column once, not $joined times"
    }
}

# ------------------------------------------------------------------------------------------------ MAIN

# Environment: LAYOUT_SIZES, LAYOUT_VARIANT (boosted or standard) and LAYOUT_GDS, paths from the project's root
proc layout::main {} {
    variable root
    variable bbox
    set env_sizes [expr {[info exists ::env(LAYOUT_SIZES)] ? $::env(LAYOUT_SIZES) : "design/sky130/strongarm_boosted.sizes.tcl"}]
    set variant [expr {[info exists ::env(LAYOUT_VARIANT)] ? $::env(LAYOUT_VARIANT) : "boosted"}]
    set sizes_path [file normalize [file join $root $env_sizes]]
    setup $sizes_path $variant
    variable kit
    variable top
    set gds "build/[dict get $kit name]/$top.gds"
    if {[info exists ::env(LAYOUT_GDS)]} {
        set gds $::env(LAYOUT_GDS)
    }
    set gds [file normalize [file join $root $gds]]
    set build [file normalize [file join $root build]]
    if {[string first $build/ $gds] != 0} {
        error "the GDS goes under build/, not to $gds"
    }
    build $gds
    write_windows [file rootname $gds].windows $sizes_path
    if {[feedback count] > 0} {
        error "Magic reported [feedback count] problems while drawing"
    }
    lassign $bbox x1 y1 x2 y2
    puts "LAYOUT $top: [format %.3f [expr {$x2 - $x1}]] x [format %.3f [expr {$y2 - $y1}]] um = [format %.1f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2, written to $gds"
    variable centroid_report
    set text {}
    dict for {unit xy} $centroid_report {
        lappend text "$unit ([format %.3f [expr {abs([lindex $xy 0]) < 5e-4 ? 0.0 : [lindex $xy 0]}]], [format %.3f [lindex $xy 1]])"
    }
    puts "LAYOUT gate-area centroids of the input rows (x from the axis, y in the cell, um): [join $text {, }]"
}

if {[catch {layout::main} message]} {
    puts stderr "generate.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
