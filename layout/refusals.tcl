# Sizes that the sizes reader accepts but the layout generator does not draw, refused by name

# ------------------------------------------------------------------------------------------------ REFUSALS

# Sizes alone
proc layout::refuse_sizes {} {
    variable sizes
    variable margins
    variable kit
    # Single units
    # The latch and PMOS rows draw one segment of each of these devices per half, from its fingers alone, so a
    # second unit would leave the layout short of the schematic's devices.
    foreach name {latch_n latch_p reset_latch reset_drain inverter_n inverter_p} {
        set units [dict get $sizes devices $name units]
        if {$units > 1} {
            error "device $name: units $units is above the 1 unit that the layout draws of it, so LVS would fail"
        }
    }
    # Single fingers
    # The latch block lands the inverter gates and the CLK vias beside a single gate contact, between the drain
    # and source risers of a single finger.
    foreach name {reset_latch reset_drain inverter_n inverter_p} {
        set fingers [dict get $sizes devices $name fingers]
        if {$fingers > 1} {
            error "device $name: fingers $fingers is above the 1 finger that the latch block draws of it"
        }
    }
    # Input and boost length
    if {![dict exists $margins input_min_l]} {
        error "kit [dict get $kit name] has no input_min_l in its layout margins"
    }
    set least [margin input_min_l]
    foreach name {input boost} {
        set l [dict get $sizes devices $name l]
        if {$l < $least - 1e-9} {
            error "device $name: l $l um is under the layout's $least um: the inner INP gate stubs find no place clear of the INP twist at the axis"
        }
    }
}

# Tail against the input rows
# Widths are the rows' extents, the input rows' with their dummies.
proc layout::refuse_rows {rows} {
    foreach name {tail input_a input_b} {
        if {![dict exists $rows $name]} {
            error "the rows hold no $name row to compare"
        }
    }
    lassign [extent [dict get $rows tail]] tail_left tail_right
    foreach name {input_a input_b} {
        lassign [extent [dict get $rows $name]] input_left input_right
        if {$tail_left < $input_left - 1e-6 || $tail_right > $input_right + 1e-6} {
            set tail_width [format %.3f [expr {$tail_right - $tail_left}]]
            set input_width [format %.3f [expr {$input_right - $input_left}]]
            error "device tail: its row is $tail_width um wide, wider than the $input_width um of the input rows with their dummies: its stubs can then meet the dummies' stubs in channel1"
        }
    }
}
