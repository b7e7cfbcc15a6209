#!/usr/bin/env tclsh
# Writes the six offset-model variants of the committed sizes and measures their offset sigma with signoff sim; runs outside CI

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
cd $root
source emit/netlist.tcl

set committed design/sky130/strongarm_boosted.sizes.tcl
set here tests/cases/offset_model
set runs build/offset_runs
set samples 40
set seed 1221

# VARIANTS
# Each changes the committed sizes: device name, then the keys it sets (model, units, fingers, w, l)
set long_wide {input {l 1.0} boost {l 1.0} latch_n {fingers 2 w 2.0 l 0.5}}
set variants [list \
    committed {} \
    latch_wide {latch_n {fingers 2 w 2.0 l 0.3}} \
    input_long {input {l 0.6} boost {l 0.6}} \
    long_wide $long_wide \
    long_wide_narrow [dict merge $long_wide {input {l 1.0 w 1.0} boost {l 1.0 w 1.0}}] \
    long_wide_standard [dict merge $long_wide {latch_n {model nfet_01v8 fingers 2 w 2.0 l 0.5}}]]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SIZES FILES
proc write_variant {name changes} {
    global committed here
    set lines [list "# Variant $name of the committed sizes for the offset model, written by $here/measure.tcl"]
    foreach line [lrange [split [string trimright [read_text $committed] \n] \n] 1 end] {
        if {[lindex $line 0] eq "device" && [dict exists $changes [lindex $line 1]]} {
            set device [lindex $line 1]
            set model [lindex $line 2]
            set values [lrange $line 3 end]
            dict for {key value} [dict get $changes $device] {
                if {$key eq "model"} {
                    set model $value
                } elseif {![dict exists $values $key]} {
                    error "variant $name: $device has no key $key"
                } else {
                    dict set values $key $value
                }
            }
            set line [format "device %-11s %-13s units %s fingers %s w %-4s l %s" $device $model \
                [dict get $values units] [dict get $values fingers] [dict get $values w] [dict get $values l]]
            dict unset changes $device
        }
        lappend lines $line
    }
    if {[dict size $changes]} {
        error "variant $name: no device [dict keys $changes] in $committed"
    }
    set path $here/$name.sizes.tcl
    write_text $path [join $lines \n]\n
    sizes::read $path
    return $path
}

# MEASUREMENT
# One configuration per variant, with the locked limits and the offset bench of signoff/sky130.toml
proc measure {name sizes} {
    global runs samples seed
    set folder $runs/$name
    file delete -force $folder
    file mkdir $folder
    write_text $folder/strongarm_boosted.spice [netlist::write [sizes::read $sizes] boosted]
    write_text $folder/offset.toml [string map [list FOLDER $folder NAME $name] {include = "signoff/sky130.limits.toml"
name = "offset_model_NAME"

[[cell]]
name = "strongarm_boosted"
schematic = "FOLDER/strongarm_boosted.spice"
ports = "CLK INP INN OUTP OUTN VDD VSS"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
cell = "strongarm_boosted"
}]
    set command [list signoff sim $folder/offset.toml offset --corner tt --schematic --samples $samples --seed $seed \
        -j 3 --out $folder/out]
    # signoff sim exits 1 when the locked row is missed, so the printed row decides whether the run counts
    catch {exec {*}$command 2>@1} output
    write_text $folder/sim.txt $output
    if {![regexp -line {^row offset_sigma, \w+ on the schematic: ([0-9.]+) mV .*sigma of (\d+) samples$} $output -> printed count]} {
        error "variant $name: signoff sim printed no offset_sigma row: [lindex [split $output \n] end]"
    }
    set figures {}
    foreach line [split [read_text $folder/out/spec/values.csv] \n] {
        if {[regexp {^offset_(sigma|mean),"tt, (?:sigma|mean) of (\d+) samples",([-0-9.eE+]+),mV,schematic$} \
                $line -> statistic count value]} {
            if {$count != $samples} {
                error "variant $name: $count of $samples samples gave a value"
            }
            dict set figures $statistic $value
        }
    }
    foreach statistic {sigma mean} {
        if {![dict exists $figures $statistic]} {
            error "variant $name: no offset $statistic in $folder/out/spec/values.csv"
        }
    }
    if {abs([dict get $figures sigma] - $printed) > 1e-4 * $printed} {
        error "variant $name: values.csv gives sigma [dict get $figures sigma], the printed row $printed"
    }
    return $figures
}

set lines [list "# written by tclsh $here/measure.tcl: signoff sim build/offset_runs/VARIANT/offset.toml offset --corner tt --schematic --samples $samples --seed $seed -j 3" \
    "# variant sigma_mv mean_mv"]
foreach {name changes} $variants {
    set figures [measure $name [write_variant $name $changes]]
    lappend lines [format "%s %.3f %.3f" $name [dict get $figures sigma] [dict get $figures mean]]
    puts [lindex $lines end]
}
write_text $here/figures.txt [join $lines \n]\n
