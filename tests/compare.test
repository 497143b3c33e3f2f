package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases compare]
set rows {phase_range phase_range_deg loss_variation loss_variation_db loss_mean loss_mean_db}

proc read_case {name} {
    punvar::ngspice::read_text [file join $::cases $name]
}

# Rp in a netlist

test compare-rp-length {the Rp card takes the new length and nothing else changes} -body {
    set text [punvar::compare::with_rp [read_case netlist.spice] sky130_fd_pr__res_high_po_1p41 5.0]
    lsearch -all -inline -regexp [split $text \n] {^X}
} -result {{X0 rf__a tune__a rf__a gnd__a sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2} {X99 gnd__b rf__b gnd__c sky130_fd_pr__res_high_po_1p41 l=5.0}}

test compare-rp-none {a netlist without the Rp model fails} -body {
    punvar::compare::with_rp [read_case netlist.spice] sky130_fd_pr__res_high_po_0p69 5.0
} -returnCodes error -result {the netlist holds 0 cards of sky130_fd_pr__res_high_po_0p69, not one}

test compare-rp-two {a netlist with two Rp cards fails} -body {
    punvar::compare::with_rp [read_case netlist_two.spice] sky130_fd_pr__res_high_po_1p41 5.0
} -returnCodes error -result {the netlist holds 2 cards of sky130_fd_pr__res_high_po_1p41, not one}

# signoff's per-corner figures

test compare-values {the rf rows of the extracted layout are read per corner} -body {
    punvar::corners::signoff_values [file join $cases values.csv] $rows
} -result {tt {phase_range_deg 72.9317 loss_variation_db 0.397019 loss_mean_db 1.32176} ff_hot {phase_range_deg 56.2252 loss_variation_db 0.283131 loss_mean_db 1.31713}}

test compare-values-missing {a missing table fails} -body {
    punvar::corners::signoff_values [file join $cases absent.csv] $rows
} -returnCodes error -match glob -result {signoff's table *absent.csv can't be read; run signoff run first}

test compare-values-nan {a value that is no number fails} -body {
    punvar::corners::signoff_values [file join $cases values_nan.csv] $rows
} -returnCodes error -match glob -result {*values_nan.csv: loss_variation at ff_hot is "nan", not a number}

test compare-values-garbled {a line of another shape fails} -body {
    punvar::corners::signoff_values [file join $cases values_garbled.csv] $rows
} -returnCodes error -match glob -result {*values_garbled.csv: can't read the line "phase_range;tt;1"}

test compare-values-header {a table of another header fails} -body {
    punvar::corners::signoff_values [file join $cases values_header.csv] $rows
} -returnCodes error -match glob -result {*values_header.csv does not begin with the header row,where,value,unit,netlist}

# restored figures

# search results of punvar size

test compare-search-results {the search results are read} -body {
    set value [punvar::compare::search_results [file join $cases results.tcl]]
    list [llength [dict get $value results]] [dict get $value corners]
} -result {2 {tt ff_hot}}

test compare-search-results-missing {missing search results fail} -body {
    punvar::compare::search_results [file join $cases absent.tcl]
} -returnCodes error -match glob -result {search results *absent.tcl can't be read}

test compare-search-results-garbled {garbled search results fail} -body {
    punvar::compare::search_results [file join $cases results_garbled.tcl]
} -returnCodes error -match glob -result {search results *results_garbled.tcl can't be read as Tcl*}

test compare-search-results-no-corners {search results without their corners fail} -body {
    punvar::compare::search_results [file join $cases results_no_corners.tcl]
} -returnCodes error -match glob -result {search results *results_no_corners.tcl have no corners}

test compare-search-results-empty {search results without a result fail} -body {
    punvar::compare::search_results [file join $cases results_empty.tcl]
} -returnCodes error -match glob -result {search results *results_empty.tcl hold no result}

test compare-restored {the saved restored figures are read} -body {
    dict get [punvar::compare::restored_values [file join $cases restored.tcl]] ff_hot loss_variation_db
} -result 0.2527

test compare-restored-missing {missing restored figures fail} -body {
    punvar::compare::restored_values [file join $cases absent.tcl]
} -returnCodes error -match glob -result {the restored figures *absent.tcl can't be read; run make restored first}

test compare-restored-garbled {garbled restored figures fail} -body {
    punvar::compare::restored_values [file join $cases restored_garbled.tcl]
} -returnCodes error -match glob -result {the restored figures *restored_garbled.tcl can't be read as Tcl*}

# the verdict of a row, just inside and just past its bound, in both senses

proc verdicts {difference} {
    set reference {tt {phase_range_deg 60.0}}
    set predicted [dict create tt [dict create phase_range_deg [expr {60.0 + $difference}]]]
    lindex [punvar::compare::rows $predicted $reference {phase_range_deg 2.0}] 0 5
}

test compare-rows-bounds {differences at and past the goal, above and below} -body {
    list [verdicts 1.999] [verdicts 2.001] [verdicts -1.999] [verdicts -2.001]
} -result {within MISS within MISS}

test compare-rows-missing {a corner without a prediction fails} -body {
    punvar::compare::rows {tt {phase_range_deg 60}} {ff_hot {phase_range_deg 55}} {phase_range_deg 2.0}
} -returnCodes error -result {no prediction at corner ff_hot}

test compare-rows-figure {a reference without the figure fails} -body {
    punvar::compare::rows {tt {phase_range_deg 60}} {tt {loss_mean_db 1.3}} {phase_range_deg 2.0}
} -returnCodes error -result {the reference at tt has no phase_range_deg}

test compare-rows-nan {a prediction that is no number fails} -body {
    punvar::compare::rows {tt {phase_range_deg nan}} {tt {phase_range_deg 60}} {phase_range_deg 2.0}
} -returnCodes error -result {the prediction at tt gives phase_range_deg as "nan"}

# wiring of an extracted netlist

# Per pair, for a unit current shared by the two pairs: rf 2 (1 + 2/4 + 4/4)
# = 5, gnd 2 (3) = 6, rf bodies 2 (10 + 3) = 26, shared 2 (3) = 6, gate
# 2 (20/4 + 40/4) = 30, the 1 Gohm link adding under 1e-7.
test compare-extracted-wiring {the wiring of a hand-made two-pair netlist} -body {
    set wiring [punvar::compare::extracted_wiring [file join $cases wiring.spice] sky130_fd_pr__nfet_g5v0d10v5]
    set values {}
    foreach name {rf gnd body shared gate} {
        lappend values [format %.6f [dict get $wiring $name]]
    }
    set values
} -result {5.000000 6.000000 26.000000 6.000000 30.000000}

test compare-power-floating {a current into a node not joined to ground fails} -body {
    punvar::compare::power {{a b 1.0} {c d 2.0}} {c 1.0} a
} -returnCodes error -result {node c is not joined to a}

test compare-power-garbled {a resistor of no number fails} -body {
    punvar::compare::power {{a b 1.0} {b c x}} {c 1.0} a
} -returnCodes error -result {resistor b to c has "x" ohm}

# the pFET body probe's netlist

test bodies-tied {every pFET finger's body is tied to its drain, other lines stay} -body {
    split [punvar::compare::bodies_tied "* n\nX1 t g t w sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2\nR1 a b 3"] \n
} -result {{* n} {X1 t g t t sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2} {R1 a b 3}}

test bodies-tied-none {a netlist without a pFET finger fails} -body {
    punvar::compare::bodies_tied "* n\nX1 t g t w sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2"
} -returnCodes error -result {the netlist holds no pFET finger whose body could be tied}

test bodies-tied-garbled {a pFET finger line with too few nodes fails} -body {
    punvar::compare::bodies_tied "X1 t g sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2"
} -returnCodes error -match glob -result {a pFET finger line that the probe can't read: *}

cleanupTests
