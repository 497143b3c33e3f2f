package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases junctions]
set model sky130_fd_pr__nfet_g5v0d10v5

proc case {name} {
    global cases
    return [file join $cases $name.spice]
}

proc worst {name} {
    global model
    set want [punvar::junctions::totals [punvar::junctions::read_fingers [case schematic] $model]]
    set got [punvar::junctions::totals [punvar::junctions::read_fingers [case $name] $model]]
    return [format %.3f [lindex [punvar::junctions::compare $want $got] 1]]
}

# the first block: 4 rows of 14 fingers, 15 regions of 0.29 um by 5 um in
# each row
test junctions-formula {per-finger junctions of the first block, 87 um2 and 634.8 um a side over 112 terminals} -body {
    set values [punvar::geometry::junctions {w 5 fingers 56 rows 4}]
    list [format %.6f [dict get $values ad]] [format %.6f [dict get $values pd]] \
        [format %.4f [dict get $values nrd]]
} -result {0.776786 5.667857 0.0280}

test junctions-uneven-split {totals agree however the extractor splits them} -body {
    punvar::junctions::check [case schematic] [case same_totals] $model 1.0
    worst same_totals
} -result 0.000

test junctions-just-past {1.1 % more area fails} -body {
    punvar::junctions::check [case schematic] [case area_high] $model 1.0
} -returnCodes error -match glob -result {*rf area: schematic 4, extracted 4.044 (+1.10 %)*}

test junctions-just-inside {0.9 % less area passes} -body {
    punvar::junctions::check [case schematic] [case area_low] $model 1.0
    worst area_low
} -result 0.900

test junctions-worst-gnd {the larger deviation wins when it is on gnd} -body {
    worst worst_gnd
} -result 2.500

test junctions-worst-rf {the larger deviation wins when it is on rf} -body {
    worst worst_rf
} -result 2.500

test junctions-missing {a missing netlist fails} -body {
    punvar::junctions::read_fingers [case absent] $model
} -returnCodes error -match glob -result {netlist *absent.spice can't be read}

test junctions-garbled-value {a junction value that is no number fails} -body {
    punvar::junctions::read_fingers [case garbled_value] $model
} -returnCodes error -match glob -result {*line 4: ad=abc is not a number}

test junctions-no-ps {a finger without ps fails} -body {
    punvar::junctions::read_fingers [case no_ps] $model
} -returnCodes error -match glob -result {*has no ps}

test junctions-orphan {a continuation with nothing before it fails} -body {
    punvar::junctions::read_fingers [case orphan_continuation] $model
} -returnCodes error -match glob -result {*line 1: continuation with no card before it}

test junctions-no-fingers {a netlist without fingers fails} -body {
    punvar::junctions::read_fingers [case no_fingers] $model
} -returnCodes error -match glob -result {*holds no sky130_fd_pr__nfet_g5v0d10v5 instance}

test junctions-missing-side {a side missing from the layout fails} -body {
    punvar::junctions::check [case schematic] [case no_gnd_side] $model 1.0
} -returnCodes error -match glob -result {the schematic has fingers on gnd, rf but the layout on rf}

test junctions-split-finger {a finger across two nets fails} -body {
    punvar::junctions::totals [punvar::junctions::read_fingers [case split_finger] $model]
} -returnCodes error -match glob -result {finger with drain on rf and source on gnd*}

# The design against Magic's extraction with junctions shared out evenly:
# three figures a net that drains and sources lie on, rf and gnd in a pair,
# rf alone in a single
set block [punvar::design::load [file join $root design phase_term.tcl]]
set sides [expr {[string match pair_* [dict get $block form]] ? 2 : 1}]
test junctions-layout {schematic junctions equal the layout's within 1 %} -body {
    set netlist [punvar::junctions::extract_distributed \
        [file join $root build gds phase_term.gds] phase_term \
        [file join $root build tests junctions]]
    set rows [punvar::junctions::check [file join $root netlist phase_term.spice] $netlist $model 1.0]
    llength $rows
} -result [expr {3 * $sides}]

# the design against the netlist that signoff simulates
test junctions-signoff-extracted {schematic junctions equal signoff's extraction within 1 %} -body {
    cd $root
    exec signoff extract signoff/phase_term.toml 2>@1
    set rows [punvar::junctions::check [file join $root netlist phase_term.spice] \
        [file join $root build extracted phase_term.spice] $model 1.0]
    llength $rows
} -result [expr {3 * $sides}]

cleanupTests
