# Sizes file reader, shared by the netlist writer and the layout generator

namespace eval sizes {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable required {tail input boost latch_n latch_p reset_latch reset_drain inverter_n inverter_p}
    variable keys {units fingers w l}
}

# Kit rules by name; a kit needs its rule file and its process under PDK_ROOT
proc sizes::kit {name} {
    variable root
    if {![regexp {^[a-z0-9_]+$} $name] || ![file exists [file join $root kits $name.tcl]]} {
        error "kit $name has no rule file in kits/"
    }
    set rules [interp create -safe]
    interp expose $rules source
    interp eval $rules [list set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]]
    interp eval $rules [list source [file join $root kits $name.tcl]]
    set kit [interp eval $rules {array get kit}]
    interp delete $rules
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) [dict get $kit pdk]]]} {
        error "kit $name: process [dict get $kit pdk] is not under PDK_ROOT on this machine"
    }
    return $kit
}

proc sizes::read {path} {
    variable required
    variable keys
    if {![file readable $path]} {
        error "sizes file $path: not found"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {![info complete $text]} {
        error "sizes file $path: unbalanced braces or quotes"
    }

    # PARSE
    set parser [interp create -safe]
    foreach command [interp eval $parser {info commands}] {
        if {$command ni {rename proc if set lappend dict list llength error foreach}} {
            interp eval $parser [list rename $command {}]
        }
    }
    interp eval $parser {
        set found [dict create devices {}]
        proc kit {name} { dict set ::found kit $name }
        proc cell {name} { dict set ::found cell $name }
        proc device {name model args} {
            if {[dict exists $::found devices $name]} { error "device $name is given twice" }
            if {[llength $args] % 2} { error "device $name: sizes come in key value pairs" }
            set device [dict create model $model]
            foreach {key value} $args {
                if {[dict exists $device $key]} { error "device $name: $key given twice" }
                dict set device $key $value
            }
            dict set ::found devices $name $device
        }
        rename proc {}
        rename rename {}
    }
    if {[catch {interp eval $parser $text} message]} {
        interp delete $parser
        error "sizes file $path: $message"
    }
    set found [interp eval $parser {set found}]
    interp delete $parser

    # CHECK
    foreach key {kit cell} {
        if {![dict exists $found $key]} {
            error "sizes file $path: no $key given"
        }
    }
    set kit [kit [dict get $found kit]]
    set models [dict get $kit models]
    set devices [dict get $found devices]
    foreach name $required {
        if {![dict exists $devices $name]} {
            error "sizes file $path: device $name is missing"
        }
    }
    dict for {name device} $devices {
        if {$name ni $required} {
            error "sizes file $path: device $name is not part of the comparator"
        }
        set model [dict get $device model]
        if {![dict exists $models $model]} {
            error "sizes file $path: device $name: model $model is not a device of kit [dict get $kit name]"
        }
        if {[lsort [dict keys [dict remove $device model]]] ne [lsort $keys]} {
            error "sizes file $path: device $name needs exactly the keys $keys"
        }
        foreach key {units fingers} {
            set value [dict get $device $key]
            if {![string is integer -strict $value] || $value < 1} {
                error "sizes file $path: device $name: $key $value is not a whole count"
            }
        }
        foreach key {w l} {
            set value [dict get $device $key]
            set least [dict get $models $model min_$key]
            if {![string is double -strict $value] || ![regexp {^[0-9.eE+-]+$} $value]} {
                error "sizes file $path: device $name: $key $value is not a number"
            }
            if {$value < $least - 1e-9} {
                error "sizes file $path: device $name: $key $value um is below the kit's $least um for $model"
            }
        }
        if {[string match *_lvt $model] && $name ni {latch_n latch_p}} {
            error "sizes file $path: device $name: only the latch pair may use $model"
        }
    }

    # SPLIT AND CENTROID
    set input [dict get $devices input]
    set boost [dict get $devices boost]
    if {[dict get $input model] ne [dict get $boost model]} {
        error "sizes file $path: input and boost units differ in model, so the split is not 3:1"
    }
    foreach key {fingers w l} {
        if {[dict get $input $key] != [dict get $boost $key]} {
            error "sizes file $path: input and boost units differ in $key, so the split is not 3:1"
        }
    }
    if {[dict get $input fingers] != 2} {
        error "sizes file $path: input and boost units must have two fingers"
    }
    set inputs [dict get $input units]
    set boosts [dict get $boost units]
    if {$inputs % 6 || $boosts % 2 || $inputs != 3 * $boosts} {
        error "sizes file $path: $inputs input and $boosts boost units per side break the 3:1 split or the common centroid (a multiple of 6 and of 2, in ratio 3)"
    }
    if {[dict get $devices tail units] % 2} {
        error "sizes file $path: the tail needs an even count of units for its two halves"
    }
    set least [dict get $kit idle_off_pmos_min_l]
    if {[dict get $devices inverter_p l] < $least - 1e-9} {
        error "sizes file $path: inverter_p is off with CLK low and needs l of at least $least um"
    }
    return [dict create kit $kit cell [dict get $found cell] devices $devices]
}
