#!/usr/bin/env tclsh
# Offset study: the engine's predicted front, its checked designs and the recorded attempts, as tables and a plot

source [file join [file dirname [file normalize [info script]]] engine.tcl]
source [file join [file dirname [file normalize [info script]]] predictions.tcl]

namespace eval study {
    variable corners {tt ss_cold ss_hot ff_hot}
    variable nodes {DP LP TAIL OUTP CLK INP}
    # Plot panels: x figure, its label and range; y is offset sigma at tt in mV
    variable width 720
    variable height 340
}

# RECORDS
# An attempt's record: its sizes, the commit and command of its signoff run, and figures as ROW CORNER VALUE
proc study::record {path} {
    if {![file readable $path]} {
        error "attempt record $path: not found"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set record [dict create name [file rootname [file tail $path]] figures {}]
    foreach line $lines {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count < 2} {
            error "attempt record $path: can't read '$line'"
        }
        set key [lindex $line 0]
        switch -- $key {
            sizes - commit - command - about {
                dict set record $key [lindex $line 1]
            }
            figure {
                lassign $line -> row corner value
                if {$count != 4 || ![string is double -strict $value]} {
                    error "attempt record $path: can't read the figure '$line'"
                }
                dict set record figures $row $corner $value
            }
            default {
                error "attempt record $path: unknown key $key"
            }
        }
    }
    foreach key {sizes commit command about} {
        if {![dict exists $record $key]} {
            error "attempt record $path: no $key"
        }
    }
    foreach {row corner} {decision_time ss_hot energy ff_hot offset_sigma tt} {
        if {![dict exists $record figures $row $corner]} {
            error "attempt record $path: no figure $row at $corner"
        }
    }
    return $record
}

# A record from the values.csv of a signoff run
proc study::write_record {output sizes values_path commit command about} {
    set values [predictions::values $values_path]
    set lines [list "# Written by tclsh sizer/study.tcl record from the values of `$command` on commit $commit" \
        [list sizes $sizes] [list about $about] [list commit $commit] [list command $command]]
    foreach row {decision_time cm_ratio energy leakage} {
        foreach corner {tt ss_cold ss_hot ff_hot} {
            lappend lines [list figure $row $corner [predictions::pick $values $row $corner]]
        }
    }
    foreach {row where as} {offset_sigma tt offset_sigma offset_mean tt offset_mean offset_sigma_ss_cold ss_cold offset_sigma} {
        lappend lines [list figure $as $where [predictions::pick $values $row $where]]
    }
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    return [record $output]
}

# Worst of a row over the corners that a record or prediction holds
proc study::worst {figures row} {
    if {![dict exists $figures $row]} {
        error "no figure of $row"
    }
    return [tcl::mathfunc::max {*}[dict values [dict get $figures $row]]]
}

# FRONT
# Every latch NMOS and input choice of the kit's grid on the written design's other devices, predicted with the
# engine's corrections and calibration of its last run. Returns the points and the count of designs that a model
# refused, which the note prints.
proc study::scan {result folder} {
    set kitname [dict get $result kit]
    set kit [sizes::kit $kitname]
    set axes {}
    foreach {stage keep stage_axes} [dict get $kit search_stages] {
        if {$stage in {latch input}} {
            lappend axes {*}$stage_axes
        }
    }
    if {[llength $axes] != 2} {
        error "kit $kitname has no latch and input stages in its search grid"
    }
    set engine::corrections [dict get $result corrections]
    offset::use [dict get $result calibration]
    file mkdir $folder
    set points {}
    set refused 0
    foreach devices [engine::combinations [dict get $result sizes devices] $axes] {
        set sizes [engine::sizes $kitname $devices $folder]
        if {[catch {engine::predict $sizes} predicted]} {
            incr refused
            continue
        }
        lappend points [dict create label [engine::label $devices] predicted $predicted \
            offset [dict get $predicted offset_sigma tt] energy [worst $predicted energy] \
            time [worst $predicted decision_time]]
    }
    return [dict create points $points refused $refused]
}

# Points that no other point beats in both offset and the figure, among those whose decision time holds
proc study::front {points figure limit} {
    set held [lmap point $points {expr {[dict get $point time] <= $limit ? $point : [continue]}}]
    set sorted [lsort -real -command [list apply {{figure a b} {
        set x [expr {[dict get $a $figure] - [dict get $b $figure]}]
        expr {$x < 0 ? -1 : ($x > 0 ? 1 : 0)}
    }} $figure] $held]
    set front {}
    set best ""
    foreach point $sorted {
        if {$best eq "" || [dict get $point offset] < $best} {
            lappend front $point
            set best [dict get $point offset]
        }
    }
    return $front
}

# PLOT
proc study::svg {panels attempts} {
    variable width
    variable height
    set lines [list "<!-- Written by make study (tclsh sizer/study.tcl); edit sizer/study.tcl, not this file -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"]
    set panel_width [expr {$width / 2}]
    set index 0
    foreach panel $panels {
        dict with panel {}
        set left [expr {$index * $panel_width + 50}]
        set right [expr {($index + 1) * $panel_width - 15}]
        set top 20
        set bottom [expr {$height - 45}]
        set x_of [list apply {{low high left right value} {expr {$left + double($value - $low) / ($high - $low) * ($right - $left)}}} $x_low $x_high $left $right]
        set y_of [list apply {{low high top bottom value} {expr {$bottom - double($value - $low) / ($high - $low) * ($bottom - $top)}}} 0 $y_high $top $bottom]
        lappend lines "<rect x=\"$left\" y=\"$top\" width=\"[expr {$right - $left}]\" height=\"[expr {$bottom - $top}]\" fill=\"none\" stroke=\"black\"/>"
        foreach tick $x_ticks {
            set x [format %.1f [{*}$x_of $tick]]
            lappend lines "<text x=\"$x\" y=\"[expr {$bottom + 14}]\" text-anchor=\"middle\">$tick</text>"
        }
        foreach tick $y_ticks {
            set y [format %.1f [{*}$y_of $tick]]
            lappend lines "<text x=\"[expr {$left - 6}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">$tick</text>"
        }
        lappend lines "<text x=\"[expr {($left + $right) / 2}]\" y=\"[expr {$height - 12}]\" text-anchor=\"middle\">$x_label</text>"
        lappend lines "<text x=\"14\" y=\"[expr {($top + $bottom) / 2}]\" transform=\"rotate(-90 14 [expr {($top + $bottom) / 2}])\" text-anchor=\"middle\">offset sigma at tt (mV)</text>"
        # Limits
        set x [format %.1f [{*}$x_of $x_limit]]
        set y [format %.1f [{*}$y_of 6]]
        lappend lines "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"$bottom\" stroke=\"red\" stroke-dasharray=\"4 3\"/>"
        lappend lines "<line x1=\"$left\" y1=\"$y\" x2=\"$right\" y2=\"$y\" stroke=\"red\" stroke-dasharray=\"4 3\"/>"
        # Scanned designs, the front and the attempts, within the panel's ranges
        set inside [list apply {{figure low high top point} {
            expr {[dict get $point $figure] >= $low && [dict get $point $figure] <= $high && [dict get $point offset] <= $top}
        }} $figure $x_low $x_high $y_high]
        set points [lmap point $points {expr {[{*}$inside $point] ? $point : [continue]}}]
        set front [lmap point $front {expr {[{*}$inside $point] ? $point : [continue]}}]
        set shown [lmap point $attempts {expr {[{*}$inside $point] ? $point : [continue]}}]
        foreach point $points {
            lappend lines [format "<circle cx=\"%.1f\" cy=\"%.1f\" r=\"2\" fill=\"#bbbbbb\"/>" \
                [{*}$x_of [dict get $point $figure]] [{*}$y_of [dict get $point offset]]]
        }
        set path {}
        foreach point $front {
            lappend path [format "%.1f,%.1f" [{*}$x_of [dict get $point $figure]] [{*}$y_of [dict get $point offset]]]
        }
        lappend lines "<polyline points=\"[join $path { }]\" fill=\"none\" stroke=\"#555555\"/>"
        foreach attempt $shown {
            set x [format %.1f [{*}$x_of [dict get $attempt $figure]]]
            set y [format %.1f [{*}$y_of [dict get $attempt offset]]]
            lappend lines "<rect x=\"[expr {$x - 3.5}]\" y=\"[expr {$y - 3.5}]\" width=\"7\" height=\"7\" fill=\"black\"/>"
            lappend lines "<text x=\"[expr {$x + 6}]\" y=\"[expr {$y - 5}]\">[dict get $attempt name]</text>"
        }
        incr index
    }
    lappend lines "</svg>"
    return [join $lines \n]
}

# TABLES
proc study::number {value} {
    return [engine::number $value]
}

proc study::attempt_table {records} {
    variable corners
    set lines {"| Attempt | Commit | Corner | tdec_ps | cm_ratio | energy_fj | leakage_na |" "|---|---|---|---|---|---|---|"}
    foreach record $records {
        foreach corner $corners {
            set cells {}
            foreach row {decision_time cm_ratio energy leakage} {
                lappend cells [expr {[dict exists $record figures $row $corner] ? [number [dict get $record figures $row $corner]] : ""}]
            }
            lappend lines "| [dict get $record name] | [dict get $record commit] | $corner | [join $cells { | }] |"
        }
    }
    lappend lines "" "| Attempt | Sizes | offset sigma tt (mV) | offset mean tt (mV) | offset sigma ss_cold (mV) | Command |" "|---|---|---|---|---|---|"
    foreach record $records {
        set cells {}
        foreach {row corner} {offset_sigma tt offset_mean tt offset_sigma ss_cold} {
            lappend cells [expr {[dict exists $record figures $row $corner] ? [number [dict get $record figures $row $corner]] : ""}]
        }
        lappend lines "| [dict get $record name] | `[dict get $record sizes]` | [join $cells { | }] | `[dict get $record command]` |"
    }
    return [join $lines \n]
}

proc study::front_table {front} {
    set lines {"| Offset (mV) | Energy (fJ) | Decision time (ps) | Latch NMOS | Input |" "|---|---|---|---|---|"}
    foreach point $front {
        set devices [dict create]
        foreach line [split [dict get $point label] \n] {
            dict set devices [lindex $line 0] [lrange $line 1 end]
        }
        lassign [dict get $devices latch_n] model units fingers w l
        set latch "$model, $fingers × $w / $l"
        lassign [dict get $devices input] model units fingers w l
        set input "$units units of $fingers × $w / $l"
        lappend lines "| [number [dict get $point offset]] | [number [dict get $point energy]] | [number [dict get $point time]] | $latch | $input |"
    }
    return [join $lines \n]
}

proc study::checked_table {result} {
    set lines {"| Design | tdec_ps ss_cold | tdec_ps ss_hot | energy_fj ff_hot | Predicted offset (mV) | Predicted energy, extracted (fJ) | Predicted decision time, extracted (ps) | Written |" "|---|---|---|---|---|---|---|---|"}
    dict for {label entry} [dict get $result checked] {
        set figures [dict get $entry figures]
        set predicted [dict get $entry predicted]
        lappend lines "| [dict get $entry name] | [number [dict get $figures decision_time ss_cold]] | [number [dict get $figures decision_time ss_hot]] | [number [dict get $figures energy ff_hot]] | [number [dict get $predicted offset_sigma tt]] | [number [worst $predicted energy]] | [number [worst $predicted decision_time]] | [expr {$label eq [dict get $result chosen] ? "yes" : ""}] |"
    }
    return [join $lines \n]
}

# The first cell's record carries its extracted wiring as figures wiring_fF NODE VALUE
proc study::node_table {result records folder} {
    variable nodes
    set sizes [dict get $result sizes]
    set cell [dict get $sizes cell]
    set layout [file join $sizes::root build [dict get $result kit] $cell.gds]
    if {![file readable $layout]} {
        error "no layout $layout of the written design: run make layout first"
    }
    file mkdir $folder
    file copy -force $layout [file join $folder $cell.gds]
    set written [file join $folder written.sizes.tcl]
    engine::write_sizes $written [dict get $result kit] [dict get $sizes devices] "the written design, for its extraction"
    wiring::measure $written $folder
    set measured [wiring::measured [file join $folder nodes.tsv]]
    set lines {"| Node | Wiring table (fF) | Extracted (fF) | Gap | First cell, extracted (fF) |" "|---|---|---|---|---|"}
    set first [lsearch -inline -index 1 -exact [lmap record $records {list $record [dict get $record name]}] first]
    if {$first eq "" || ![dict exists [lindex $first 0] figures wiring_fF]} {
        error "no attempt record named first with its extracted wiring"
    }
    set first [dict get [lindex $first 0] figures wiring_fF]
    foreach node $nodes {
        set table [expr {1e15 * [wiring::capacitance [dict get $result kit] $sizes $node]}]
        set extracted [lindex [dict get $measured $node] 0]
        lappend lines "| $node | [format %.2f $table] | [format %.2f $extracted] | [predictions::gap $table $extracted] | [dict get $first $node] |"
    }
    return [join $lines \n]
}

# WRITE
proc study::write {result_path records_glob template output plot folder commit} {
    set records [lmap path [lsort [glob -nocomplain $records_glob]] {record $path}]
    if {[llength $records] < 3} {
        error "the study needs three attempt records, found [llength $records] ($records_glob)"
    }
    if {![file readable $result_path]} {
        error "no engine result $result_path: run make size first"
    }
    set channel [open $result_path]
    set result [read $channel]
    close $channel
    set scanned [scan $result [file join $folder scan]]
    set points [dict get $scanned points]
    set energy_front [front $points energy 700]
    set time_front [front $points time 700]
    set attempts [lmap record $records {
        dict create name [dict get $record name] offset [dict get $record figures offset_sigma tt] \
            energy [worst [dict get $record figures] energy] time [worst [dict get $record figures] decision_time]
    }]
    set held [lmap point $points {expr {[dict get $point time] <= 700 ? $point : [continue]}}]
    set panels [list \
        [dict create figure energy x_label "energy at its worst corner (fJ)" x_low 250 x_high 550 x_limit 300 \
            x_ticks {250 300 350 400 450 500 550} y_high 35 y_ticks {0 5 10 15 20 25 30 35} points $held front $energy_front] \
        [dict create figure time x_label "decision time at its worst corner (ps)" x_low 350 x_high 750 x_limit 700 \
            x_ticks {350 450 550 650 750} y_high 35 y_ticks {0 5 10 15 20 25 30 35} points $held front $time_front]]
    set channel [open $plot w]
    puts $channel [svg $panels $attempts]
    close $channel

    set montecarlo [dict get $result montecarlo]
    predictions::fill $template $output [dict create ATTEMPTS [attempt_table $records] \
        FRONT [front_table $energy_front] CHECKED [checked_table $result] \
        NODES [node_table $result $records [file join $folder nodes]] COMMIT $commit \
        SCANNED [expr {[llength $points] + [dict get $scanned refused]}] REFUSED [dict get $scanned refused] \
        HELD [llength $held] \
        MONTECARLO [format "%s mV sigma and %s mV mean over %d samples" [number [dict get $montecarlo sigma_mv]] \
            [number [dict get $montecarlo mean_mv]] [llength [dict get $montecarlo offsets_mv]]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: study.tcl write RESULT RECORDS_GLOB TEMPLATE OUTPUT PLOT\n       study.tcl record OUTPUT SIZES VALUES COMMIT COMMAND ABOUT"
    set command [lindex $argv 0]
    if {!($command eq "write" && [llength $argv] == 6) && !($command eq "record" && [llength $argv] == 7)} {
        puts stderr $usage
        exit 2
    }
    cd $sizes::root
    if {[catch {
        if {$command eq "write"} {
            lassign $argv -> result_path records_glob template output plot
            study::write $result_path $records_glob $template $output $plot build/study [predictions::commit]
        } else {
            study::write_record {*}[lrange $argv 1 end]
        }
    } message]} {
        puts stderr "study.tcl: $message"
        exit 1
    }
}
