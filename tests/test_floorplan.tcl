# Latch floorplan at the corners of the engine's search grid: drawn, clean in signoff's DRC and LVS, and within
# the node budgets scaled by the wiring table

source sizer/budgets.tcl

set scratch build/tests/floorplan
file delete -force $scratch
file mkdir $scratch
set magicrc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set committed design/sky130/strongarm_boosted.sizes.tcl
# Budgets that signoff/budgets_open holds open are left to that list
set open [budgets::open_list sky130 signoff/budgets_open]

# One corner: drawn, checked by signoff, extracted and held against the scaled budgets
# The configuration takes the corner's name, so that signoff's folder under build/signoff/ is its own.
proc corner {name sizes} {
    global scratch magicrc committed open
    set folder $scratch/$name
    file mkdir $folder
    set gds $folder/strongarm_boosted.gds
    if {[catch {exec env LAYOUT_SIZES=$sizes LAYOUT_VARIANT=boosted LAYOUT_GDS=$gds \
            magic -dnull -noconsole -rcfile $magicrc layout/generate.tcl > $folder/layout.log 2>@1}]} {
        error "the generator failed: [lsearch -inline [split [read_file $folder/layout.log] \n] "generate.tcl: *"]"
    }
    exec tclsh emit/netlist.tcl $sizes boosted $folder/strongarm_boosted.spice
    write_file $folder/$name.toml [join [list {include = "signoff/sky130.limits.toml"} {[[cell]]} \
        {name = "strongarm_boosted"} "layout = \"$gds\"" "schematic = \"$folder/strongarm_boosted.spice\"" \
        {ports = "CLK INP INN OUTP OUTN VDD VSS"} {parasitics = "rc"}] \n]\n
    catch {exec signoff run $folder/$name.toml --only drc,lvs > $folder/signoff.txt 2>@1}
    set report [read_file $folder/signoff.txt]
    foreach check {drc lvs} {
        if {![regexp -line "^PASS +$check " $report]} {
            error "signoff $check does not pass: [string range $report 0 600]"
        }
    }
    exec tclsh sizer/wiring.tcl measure $sizes $folder
    set scales [budgets::scales sky130 [sizes::read $sizes] [sizes::read $committed]]
    set over {}
    foreach row [budgets::check sky130 $folder/nodes.tsv $scales] {
        lassign $row node partner figure budget verdict
        if {$verdict eq "over" && [list $node $partner] ni $open} {
            lappend over "$node $partner $figure fF over $budget fF"
        }
    }
    if {[llength $over]} {
        error "over the scaled budgets: [join $over {; }]"
    }
}

# CORNERS OF THE SEARCH GRID
# grid_least and grid_greatest hold the least and the greatest sizes of the search grid
test floorplan.grid_least_draws_within_budgets {
    corner grid_least sizer/wiring/sky130/grid_least.sizes.tcl
}

test floorplan.grid_greatest_draws_within_budgets {
    corner grid_greatest sizer/wiring/sky130/grid_greatest.sizes.tcl
}

test floorplan.committed_draws_within_budgets {
    corner committed $committed
}
