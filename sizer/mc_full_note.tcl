#!/usr/bin/env tclsh
# Statistics, histograms and the note doc/monte_carlo.md of the 500-sample offset Monte Carlo

set mc_full_note_here [file dirname [file normalize [info script]]]
source [file join $mc_full_note_here mc_full.tcl]
source [file join $mc_full_note_here mc_full_statistics.tcl]

namespace eval mc_full {
    # Samples of sign-off's locked row offset_sigma
    variable signoff_samples 40
}

# HISTOGRAM
# Step of 1, 2 or 5 times a power of ten, at least WANTED
proc mc_full::step {wanted} {
    set power [expr {10 ** floor(log10($wanted))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $wanted * (1 - 1e-9)} break
    }
    return $step
}

# Bins of one width, 12 to 30 of them over the values' range, from a multiple of the width
proc mc_full::bins {values} {
    lassign [range $values] least greatest
    set width [expr {$greatest > $least ? [step [expr {($greatest - $least) / 30.0}]] : 1.0}]
    set low [expr {floor($least / $width) * $width}]
    set count [expr {int(floor(($greatest - $low) / $width)) + 1}]
    set counts [lrepeat $count 0]
    foreach value $values {
        set index [expr {min($count - 1, max(0, int(floor(($value - $low) / $width))))}]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    return [dict create width $width low $low counts $counts]
}

# Small SVG of the bins, offset in mV across and samples up
proc mc_full::svg {title bins} {
    set width [dict get $bins width]
    set low [dict get $bins low]
    set counts [dict get $bins counts]
    set left 52.0
    set right 348.0
    set top 42.0
    set bottom 180.0
    set count [llength $counts]
    set count_step [expr {max(1, int([step [expr {max(1.0, [tcl::mathfunc::max {*}$counts] / 4.0)}]]))}]
    set ceiling [expr {$count_step * int(ceil([tcl::mathfunc::max {*}$counts] / double($count_step)))}]
    set across [expr {($right - $left) / $count}]
    set up [expr {($bottom - $top) / $ceiling}]
    set lines [list \
        "<!-- Written by make mc-full (tclsh sizer/mc_full_note.tcl); edit sizer/mc_full_note.tcl, not this file -->" \
        {<svg xmlns="http://www.w3.org/2000/svg" width="360" height="220" font-family="sans-serif" font-size="10">} \
        {<rect width="360" height="220" fill="white"/>} \
        "<text x=\"200\" y=\"14\" text-anchor=\"middle\" font-size=\"11\">[escape $title]</text>"]

    # BARS
    for {set index 0} {$index < $count} {incr index} {
        set height [expr {[lindex $counts $index] * $up}]
        if {$height > 0} {
            lappend lines [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="#4a78b0" stroke="white" stroke-width="0.5"/>} \
                [expr {$left + $index * $across}] [expr {$bottom - $height}] $across $height]
        }
    }

    # AXES
    lappend lines [format {<path d="M%.1f %.1f V%.1f H%.1f" fill="none" stroke="black"/>} $left $top $bottom $right]
    for {set tick 0} {$tick <= $ceiling} {incr tick $count_step} {
        set y [expr {$bottom - $tick * $up}]
        lappend lines [format {<path d="M%.1f %.1f h-4" stroke="black"/>} $left $y] \
            [format {<text x="%.1f" y="%.1f" text-anchor="end">%d</text>} [expr {$left - 6}] [expr {$y + 3}] $tick]
    }
    # Ticks at round values, about five across
    set high [expr {$low + $count * $width}]
    set tick_step [step [expr {($high - $low) / 5.0}]]
    for {set index [expr {int(ceil($low / $tick_step - 1e-9))}]} {$index * $tick_step <= $high + 1e-9 * $tick_step} \
            {incr index} {
        set value [expr {$index * $tick_step}]
        set x [expr {$left + ($value - $low) / $width * $across}]
        lappend lines [format {<path d="M%.1f %.1f v4" stroke="black"/>} $x $bottom] \
            [format {<text x="%.1f" y="%.1f" text-anchor="middle">%s</text>} $x [expr {$bottom + 14}] [format %g $value]]
    }
    lappend lines \
        "<text x=\"200\" y=\"210\" text-anchor=\"middle\">offset (mV), bins of [format %g $width] mV</text>" \
        "<text x=\"[expr {$left - 6}]\" y=\"[expr {$top - 8}]\">samples</text>" \
        "</svg>"
    return [join $lines \n]\n
}

proc mc_full::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# RUN FOLDERS
proc mc_full::read_record {path kit corner} {
    set record [string trim [text $path "" "run make mc-full"]]
    if {[catch {dict size $record}]} {
        error "$path: not a record of a run"
    }
    foreach key {kit corner samples seed command commit netlist digests} {
        if {![dict exists $record $key]} {
            error "$path: no $key"
        }
    }
    if {[dict get $record kit] ne $kit || [dict get $record corner] ne $corner} {
        error "$path: a run of [dict get $record kit] at [dict get $record corner], not of $kit at $corner"
    }
    return $record
}

# Sign-off's offset_sigma at the corner, or "" where it has none; its netlist must be the run's
proc mc_full::signoff_sigma {path corner netlist} {
    set values [predictions::values $path]
    if {![dict exists $values "offset_sigma $corner"]} {
        return ""
    }
    set expected [dict get {extracted layout schematic schematic} $netlist]
    foreach line [regexp -all -inline -line {^offset_sigma,.*$} [text $path]] {
        if {[lindex [split $line ,] end] ne $expected} {
            error "$path: offset_sigma on the [lindex [split $line ,] end] netlist, not on the $expected"
        }
    }
    return [dict get $values "offset_sigma $corner"]
}

# One kit and corner read back from its run folder
proc mc_full::result {folder kit corner} {
    set record [read_record [file join $folder record.tcl] $kit $corner]
    set samples [read_samples [file join $folder samples.tsv]]
    if {[llength $samples] != [dict get $record samples]} {
        error "$folder/samples.tsv holds [llength $samples] samples, not the [dict get $record samples] asked"
    }
    set statistics [statistics $samples "$kit at $corner in $folder"]
    set signoff [signoff_sigma [file join $folder spec values.csv] $corner [dict get $record netlist]]
    # Where every sample has a value, sign-off's sigma is over the same values
    if {$signoff ne "" && [dict get $statistics without] == 0
            && abs($signoff - [dict get $statistics sigma]) > 1e-6 * abs($signoff)} {
        error "$kit at $corner: sigma [dict get $statistics sigma] mV over the logs, but sign-off gives $signoff mV"
    }
    set missing {}
    foreach entry $samples {
        if {[lindex $entry 2] eq "none"} {
            lappend missing "[lindex $entry 1] ([lindex $entry 3])"
        }
    }
    return [dict merge $record $statistics [dict create signoff $signoff \
        seeds [range [lmap entry $samples {lindex $entry 1}]] missing $missing]]
}

# NOTE
proc mc_full::without {result} {
    set text [dict get $result without]
    if {$text > 0} {
        set parts {}
        dict for {reason count} [dict get $result reasons] {
            lappend parts "$count $reason"
        }
        append text " ([join $parts {, }])"
    }
    return $text
}

proc mc_full::results_table {results} {
    variable headings
    set lines {
        "| Kit | Corner | Netlist | Samples | With a value | Without a value | Mean (mV) | Sigma (mV) | 95 % interval of sigma (mV) | Sign-off's sigma (mV) | Seeds |"
        "|---|---|---|---|---|---|---|---|---|---|---|"
    }
    foreach result $results {
        dict with result {
            lappend lines "| [dict get $headings $kit] | $corner | $netlist | $samples | $count | [without $result]\
                | [format %.2f $mean] | [format %.2f $sigma] | [format {%.2f to %.2f} {*}$interval]\
                | [expr {$signoff eq "" ? "none" : [format %.2f $signoff]}] | [join $seeds { to }] |"
        }
    }
    return [join $lines \n]
}

# Section of one kit: where and how it ran, its histograms and the digests that make test holds
proc mc_full::kit_section {kit results stem} {
    variable headings
    set first [lindex $results 0]
    foreach result $results {
        foreach key {digests netlist samples seed} {
            if {[dict get $result $key] ne [dict get $first $key]} {
                error "$kit: the run at [dict get $result corner] has other $key than the run at [dict get $first corner]"
            }
        }
    }
    set netlist [dict get {extracted "the extracted cell" schematic "the schematic"} [dict get $first netlist]]
    set lines [list "The runs of [dict get $headings $kit] took $netlist." "" \
        "| Corner | Commit | Command |" "|---|---|---|"]
    foreach result $results {
        lappend lines "| [dict get $result corner] | `[dict get $result commit]` | `[dict get $result command]` |"
    }
    foreach result $results {
        set missing [dict get $result missing]
        if {[llength $missing]} {
            lappend lines "" "At [dict get $result corner], the samples of these seeds gave no value: [join $missing {, }]."
        }
    }
    foreach result $results {
        set corner [dict get $result corner]
        lappend lines "" "!\[Offset of [dict get $headings $kit] at $corner\]([file tail $stem]_${kit}_$corner.svg)"
    }
    lappend lines "" "The runs read these files, and \`make test\` holds them to these digests." "" \
        "| File | SHA-256 |" "|---|---|"
    dict for {path digest} [dict get $first digests] {
        lappend lines "| `$path` | `$digest` |"
    }
    return [join $lines \n]
}

# Writes the note and its histograms beside it from the run folders FOLDER/KIT/CORNER
proc mc_full::write {template output folder} {
    variable signoff_samples
    variable kits
    variable corners
    variable headings
    variable root
    set stem [file rootname $output]
    set all {}
    set fields [dict create COMMIT [commit $root]]
    foreach kit $kits {
        set results {}
        foreach corner $corners {
            lappend results [result [file join $folder $kit $corner] $kit $corner]
        }
        dict set fields [dict get $headings $kit] [kit_section $kit $results $stem]
        lappend all {*}$results
    }
    foreach key {samples seed} {
        set values [lsort -unique [lmap result $all {dict get $result $key}]]
        if {[llength $values] != 1} {
            error "the runs differ in their $key: [join $values {, }]"
        }
        dict set fields [string toupper $key] $values
    }
    # The interval of sigma over its measured value, for sign-off's samples and for these
    dict set fields SIGNOFF_SAMPLES $signoff_samples
    foreach {key count} [list SIGNOFF_INTERVAL $signoff_samples INTERVAL [dict get $fields SAMPLES]] {
        dict set fields $key [format {%.2f to %.2f} {*}[interval 1.0 $count]]
    }
    dict set fields RESULTS [results_table $all]
    foreach result $all {
        set kit [dict get $result kit]
        set corner [dict get $result corner]
        set channel [open ${stem}_${kit}_$corner.svg w]
        puts -nonewline $channel [svg "[dict get $headings $kit] at $corner, [dict get $result count] samples with a value" \
            [bins [dict get $result values]]]
        close $channel
    }
    predictions::fill $template $output $fields
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4 || [lindex $argv 0] ne "write"} {
        puts stderr "usage: mc_full_note.tcl write TEMPLATE OUTPUT FOLDER"
        exit 2
    }
    lassign $argv -> template output folder
    cd $mc_full::root
    if {[catch {mc_full::write $template $output $folder} message]} {
        puts stderr "mc_full_note.tcl: $message"
        exit 1
    }
}
