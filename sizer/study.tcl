#!/usr/bin/env tclsh
# Offset study: the engine's predicted front, its checked designs and the recorded attempts, as tables and a plot

source [file join [file dirname [file normalize [info script]]] engine.tcl]
source [file join [file dirname [file normalize [info script]]] predictions.tcl]

namespace eval study {
    variable corners {tt ss_cold ss_hot ff_hot}
    variable nodes {DP LP TAIL OUTP CLK INP}
    # Netlists that a signoff item judges: the extracted layout, or the schematic of a kit with no layout yet
    variable netlists {layout schematic}
    variable units {decision_time " ps" cm_ratio "" energy " fJ" leakage " nA" offset_sigma " mV"}
    # Plot panels: x figure, its label and range; y is offset sigma at tt in mV
    variable width 720
    variable height 340
}

# PARTS
foreach file {study_records.tcl study_plot.tcl study_tables.tcl} {
    source [file join [file dirname [file normalize [info script]]] $file]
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

# Least decision time of the scanned designs
proc study::fastest {points} {
    if {![llength $points]} {
        error "no scanned design"
    }
    return [tcl::mathfunc::min {*}[lmap point $points {dict get $point time}]]
}

# WRITE
# The engine's result of a kit, which must be there
proc study::result {path} {
    if {![file readable $path]} {
        error "no engine result $path: run make size first"
    }
    set channel [open $path]
    set result [read $channel]
    close $channel
    if {[catch {dict size $result}] || ![dict exists $result kit] || ![dict exists $result sizes]} {
        error "engine result $path: not a result of the sizing engine"
    }
    return $result
}

# Fields of one kit's section of the note, which study::write leads with the kit's name in capitals. The limits
# are those of the kit's locked limits file. A kit with no layout yet has its attempts judged on the schematic and its wiring
# borrowed, and a section with no scanned design that holds decision time takes its front over all of them.
proc study::section {result records_glob plot folder {limits_path ""}} {
    variable units
    set kitname [dict get $result kit]
    if {$limits_path eq ""} {
        set limits_path [file join $sizes::root signoff $kitname.limits.toml]
    }
    set limits [engine::limits $limits_path]
    set borrowed [dict exists $result sizes kit wiring_borrowed]
    set netlist [expr {$borrowed ? "schematic" : "layout"}]
    set records [lmap path [lsort [glob -nocomplain $records_glob]] {record $path}]
    if {[llength $records] < 3} {
        error "the study needs three attempt records, found [llength $records] ($records_glob)"
    }
    foreach record $records {
        if {[dict get $record netlist] ne $netlist} {
            error "attempt [dict get $record name] of kit $kitname was judged on the [dict get $record netlist],\
                where the kit's attempts are judged on the $netlist"
        }
    }
    set written [lsearch -inline -index 1 -exact [lmap record $records {list $record [dict get $record name]}] written]
    if {$written eq ""} {
        error "no attempt record named written among $records_glob"
    }
    set written [lindex $written 0]

    # FRONT
    set time_limit [dict get $limits decision_time]
    set scanned [scan $result [file join $folder scan]]
    set points [dict get $scanned points]
    if {![llength $points]} {
        error "a model refused every scanned design of kit $kitname"
    }
    set held [lmap point $points {expr {[dict get $point time] <= $time_limit ? $point : [continue]}}]
    set fastest [fastest $points]
    if {[llength $held]} {
        set shown $held
        set scope "[llength $held] of the others hold decision time at [number $time_limit] ps at the slow corners\
            by prediction. The front below keeps the designs that hold it and that no other such design beats in\
            both offset and energy."
        set front_limit $time_limit
    } else {
        set shown $points
        set scope "None of the others holds decision time at [number $time_limit] ps at the slow corners by\
            prediction, the fastest taking [number $fastest] ps, so the front below is taken over every design\
            that a model solved. It keeps those that no other design beats in both offset and energy."
        set front_limit Inf
    }
    set fronts [dict create energy [front $points energy $front_limit] time [front $points time $front_limit]]
    set attempts [lmap record $records {
        dict create name [dict get $record name] offset [dict get $record figures offset_sigma tt] \
            energy [worst [dict get $record figures] energy] time [worst [dict get $record figures] decision_time]
    }]
    set channel [open $plot w]
    puts $channel [svg [panels $shown $fronts $attempts $limits] $attempts]
    close $channel

    # FIELDS
    set verdict [verdict $written $limits]
    set missed [lmap miss [dict get $verdict missed] {
        lassign $miss row corner value limit
        set unit [dict get $units $row]
        format "%s (%s%s at %s against %s%s)" $row [number $value] $unit $corner [number $limit] $unit
    }]
    # The written design's predicted decision time at its worst corner, beside its record's at that corner
    set predicted [dict get $result predicted]
    lassign [worst_corner [dict get $predicted decision_time]] time_corner predicted_time
    if {![dict exists $written figures decision_time $time_corner]} {
        error "attempt written has no figure of decision_time at $time_corner"
    }
    set montecarlo [dict get $result montecarlo]
    set fields [dict create ATTEMPTS [attempt_table $records] FRONT [front_table [dict get $fronts energy]] \
        CHECKED [checked_table $result [expr {$borrowed ? "borrowed wiring" : "extracted"}]] \
        NODES [expr {$borrowed ? [borrowed_node_table $result] : [node_table $result $records [file join $folder nodes]]}] \
        PREDICTED_ATTEMPTS [predicted_table $records] \
        SCANNED [expr {[llength $points] + [dict get $scanned refused]}] REFUSED [dict get $scanned refused] \
        HELD [llength $held] FASTEST [number $fastest] FRONT_SCOPE $scope \
        TIME_LIMIT [number $time_limit] ENERGY_LIMIT [number [dict get $limits energy]] \
        OFFSET_LIMIT [number [dict get $limits offset_sigma]] \
        MET [sentence_list [dict get $verdict met]] MISSED [expr {[llength $missed] ? [sentence_list $missed] : "none"}] \
        PREDICTED_TIME "[number $predicted_time] ps at $time_corner" \
        RECORDED_TIME "[number [dict get $written figures decision_time $time_corner]] ps" \
        PREDICTED_OFFSET [number [dict get $predicted offset_sigma tt]] \
        MODEL_OFFSET [number [dict get $result schematic offset_sigma tt]] \
        RECORDED_OFFSET [number [dict get $written figures offset_sigma tt]] \
        MONTECARLO [format "%s mV sigma and %s mV mean over %d samples" [number [dict get $montecarlo sigma_mv]] \
            [number [dict get $montecarlo mean_mv]] [llength [dict get $montecarlo offsets_mv]]]]
    return $fields
}

# Writes the note: each section's fields under its kit's name, and the commit. Every placeholder of the template
# must be filled, and each kit must have its section there; a section's field that the template leaves out is
# not printed.
proc study::write {template output commit folder sections} {
    if {![file readable $template]} {
        error "no template $template"
    }
    if {![llength $sections] || [llength $sections] % 3} {
        error "sections come as result, records and plot, three at a time"
    }
    set channel [open $template]
    set text [read $channel]
    close $channel
    set results {}
    foreach {result_path records_glob plot} $sections {
        set result [result $result_path]
        set kitname [dict get $result kit]
        if {$kitname in [lmap entry $results {dict get $entry kit}]} {
            error "two sections of kit $kitname"
        }
        set placeholder @[string toupper $kitname]_ATTEMPTS@
        if {[string first $placeholder $text] < 0} {
            error "template $template has no section of kit $kitname ($placeholder)"
        }
        lappend results $result
    }
    set fields [dict create COMMIT $commit]
    foreach result $results {result_path records_glob plot} $sections {
        set kitname [dict get $result kit]
        dict for {key value} [section $result $records_glob $plot [file join $folder $kitname]] {
            dict set fields [string toupper $kitname]_$key $value
        }
    }
    set channel [open $output w]
    puts -nonewline $channel [fill $text $fields]
    close $channel
}

# A template's text with each @KEY@ of fields replaced; a placeholder left over fails
proc study::fill {text fields} {
    set text [string map [concat {*}[dict values [dict map {key value} $fields {list @$key@ $value}]]] $text]
    if {[regexp {@[A-Z0-9_]+@} $text placeholder]} {
        error "the template's $placeholder is not filled"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: study.tcl write TEMPLATE OUTPUT RESULT RECORDS_GLOB PLOT \[RESULT RECORDS_GLOB PLOT ...\]\n       study.tcl record OUTPUT SIZES VALUES COMMIT COMMAND ABOUT"
    set command [lindex $argv 0]
    set sectioned [expr {[llength $argv] >= 6 && ([llength $argv] - 3) % 3 == 0}]
    if {!($command eq "write" && $sectioned) && !($command eq "record" && [llength $argv] == 7)} {
        puts stderr $usage
        exit 2
    }
    cd $sizes::root
    if {[catch {
        if {$command eq "write"} {
            lassign $argv -> template output
            study::write $template $output [predictions::commit] build/study [lrange $argv 3 end]
        } else {
            study::write_record {*}[lrange $argv 1 end]
        }
    } message]} {
        puts stderr "study.tcl: $message"
        exit 1
    }
}
