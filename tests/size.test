package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases size]
set limits [file join $root signoff phase_term.limits.toml]
set fits_folder [file join $root build fits]
set margins [punvar::design::margins [file join $root design margins.tcl]]
set specs [punvar::corners::specs $limits]
set rows [punvar::size::rows $specs $margins]

# bisection and peak

# 60 - (k - 20)^2 / 10 rises to 60 deg at k = 20 and falls again; it
# reaches 48 deg from k = 20 - sqrt(120) = 9.05 on
proc arch {k} {
    expr {60.0 - ($k - 20) ** 2 / 10.0}
}

test size-peak-arch {the peak of a phase range that rises and then falls} -body {
    punvar::size::peak 1 100 arch
} -result 20

test size-bisect-arch {the smallest count below the peak reaching 48 deg} -body {
    set top [punvar::size::peak 1 100 arch]
    punvar::size::bisect 1 $top {apply {{k} {expr {[arch $k] >= 48.0}}}}
} -result 10

test size-bisect-never {a test that never holds gives no count} -body {
    punvar::size::bisect 1 20 {apply {{k} {expr {[arch $k] >= 61.0}}}}
} -result {}

test size-peak-flat {on a flat top the lower count wins} -body {
    punvar::size::peak 1 30 {apply {{k} {expr {min($k, 12)}}}}
} -result 12

# guarded rows, a case just past each limit

proc corner_figures {phase lv mean} {
    dict create tt [dict create phase_range_deg $phase loss_variation_db $lv loss_mean_db $mean]
}

test size-rows-guarded {the binding rf rows carry the guard bands} -body {
    set rows
} -result [list [list phase_range_deg min [expr {45 + [dict get $margins phase_range_deg]}] 45] \
    [list loss_variation_db max [expr {1.0 - [dict get $margins loss_variation_db]}] 1.0] \
    [list loss_mean_db max [expr {3.0 - [dict get $margins loss_mean_db]}] 3.0]]

set phase_line [expr {45 + [dict get $margins phase_range_deg]}]
set lv_line [expr {1.0 - [dict get $margins loss_variation_db]}]
set mean_line [expr {3.0 - [dict get $margins loss_mean_db]}]

test size-meets-lines {a candidate on every guarded line meets the rows} -body {
    punvar::size::meets [corner_figures $phase_line $lv_line $mean_line] $rows
} -result 1

test size-phase-past {a phase range just under its guarded line fails} -body {
    punvar::size::meets [corner_figures [expr {$phase_line - 0.001}] 0.1 0.5] $rows
} -result 0

test size-lv-past {a loss variation just over its guarded line fails} -body {
    punvar::size::meets [corner_figures 70 [expr {$lv_line + 0.001}] 0.5] $rows
} -result 0

test size-mean-past {a mean loss just over its guarded line fails} -body {
    punvar::size::meets [corner_figures 70 0.1 [expr {$mean_line + 0.001}]] $rows
} -result 0

test size-meets-any-corner {a row missed at one corner of two fails} -body {
    set figures [dict merge [corner_figures 70 0.1 0.5] \
        [dict create ff_hot [dict create phase_range_deg [expr {$phase_line - 0.5}] loss_variation_db 0.1 loss_mean_db 0.5]]]
    punvar::size::meets $figures $rows
} -result 0

test size-worst-orders {the worst corner is found in either order} -body {
    set a [dict create phase_range_deg 50 loss_variation_db 0.3]
    set b [dict create phase_range_deg 60 loss_variation_db 0.2]
    list [punvar::figures::worst [dict create x $a y $b] phase_range_deg min] \
        [punvar::figures::worst [dict create y $b x $a] phase_range_deg min] \
        [punvar::figures::worst [dict create x $a y $b] loss_variation_db max] \
        [punvar::figures::worst [dict create y $b x $a] loss_variation_db max]
} -result {50 50 0.3 0.3}

# the winner

proc result {name area gate nqs_lv {meets 1}} {
    dict create name $name meets $meets area $area gate_area $gate \
        nqs [dict create tt [dict create loss_variation_db $nqs_lv]]
}

test size-choose-area {the least block area wins over the least gate area, in either order} -body {
    # W 2 um with 120 fingers and W 5 um with 48 fingers at L 2 um
    set narrow [result narrow 3070 960 3.74]
    set wide [result wide 2634 960 3.83]
    set more_gate [result more_gate 2700 1000 3.9]
    list [dict get [punvar::size::choose [list $narrow $more_gate]] name] \
        [dict get [punvar::size::choose [list $more_gate $narrow]] name] \
        [dict get [punvar::size::choose [list $narrow $wide]] name] \
        [dict get [punvar::size::choose [list $wide $narrow]] name]
} -result {more_gate more_gate wide wide}

test size-choose-tie {on equal block area the smaller NQS loss variation wins, in either order} -body {
    set quiet [result quiet 2634 720 3.0]
    set loud [result loud 2634 720 3.6]
    list [dict get [punvar::size::choose [list $quiet $loud]] name] \
        [dict get [punvar::size::choose [list $loud $quiet]] name]
} -result {quiet quiet}

test size-choose-failing {a failing candidate never wins, however small} -body {
    dict get [punvar::size::choose [list [result tiny 100 50 0.1 0] [result fair 500 250 3.0]]] name
} -result fair

test size-choose-none {no winner where none meets the rows} -body {
    punvar::size::choose [list [result tiny 100 50 0.1 0]]
} -result {}

# the NQS rows that the trim keeps, and the Rp it may take, a case just
# past each band

proc nqs_result {lv mean} {
    dict create nqs [dict create tt [dict create phase_range_deg 60 loss_variation_db $lv loss_mean_db $mean] \
        sf_hot [dict create phase_range_deg 60 loss_variation_db 0.1 loss_mean_db 1.0]]
}

test size-nqs-kept-lines {NQS rows on their guarded lines are kept, the phase row never} -body {
    lmap row [punvar::size::nqs_kept [nqs_result $lv_line $mean_line] $rows] {lindex $row 0}
} -result {loss_variation_db loss_mean_db}

test size-nqs-kept-past {NQS rows just past their guarded lines are not kept} -body {
    list [lmap row [punvar::size::nqs_kept [nqs_result [expr {$lv_line + 0.001}] $mean_line] $rows] {lindex $row 0}] \
        [lmap row [punvar::size::nqs_kept [nqs_result $lv_line [expr {$mean_line + 0.001}]] $rows] {lindex $row 0}]
} -result {loss_mean_db loss_variation_db}

set kit_on_lines [corner_figures $phase_line $lv_line $mean_line]
set both_kept [punvar::size::nqs_kept [nqs_result $lv_line $mean_line] $rows]

test size-admits-lines {an Rp with every figure on its guarded line is taken} -body {
    punvar::size::admits $kit_on_lines [corner_figures 60 $lv_line $mean_line] $rows $both_kept
} -result 1

test size-admits-kit-past {an Rp with a kit figure just past its band is refused} -body {
    set nqs [corner_figures 60 0.1 1.0]
    list [punvar::size::admits [corner_figures [expr {$phase_line - 0.001}] $lv_line $mean_line] $nqs $rows {}] \
        [punvar::size::admits [corner_figures $phase_line [expr {$lv_line + 0.001}] $mean_line] $nqs $rows {}] \
        [punvar::size::admits [corner_figures $phase_line $lv_line [expr {$mean_line + 0.001}]] $nqs $rows {}]
} -result {0 0 0}

test size-admits-nqs-past {an Rp with a kept NQS figure just past its band is refused} -body {
    list [punvar::size::admits $kit_on_lines [corner_figures 60 [expr {$lv_line + 0.001}] $mean_line] $rows $both_kept] \
        [punvar::size::admits $kit_on_lines [corner_figures 60 $lv_line [expr {$mean_line + 0.001}]] $rows $both_kept]
} -result {0 0}

test size-admits-not-kept {an NQS row that was not kept does not bind the trim} -body {
    punvar::size::admits $kit_on_lines [corner_figures 60 3.5 3.2] $rows {}
} -result 1

test size-design-kept {the design file names the kept NQS rows and reads back} -body {
    set base [dict merge {rp_model sky130_fd_pr__res_high_po_1p41 rp_w 1.41 rp_l 3.0} $punvar::size::bias]
    set state [dict create form pair_n w 5 l 2]
    set winner [dict create form pair_n w 5 l 2 count 48 design [punvar::size::candidate $base $state 48]]
    lassign [punvar::size::design_text $winner {rp_w 2.85 rp_l 2.2} $both_kept] text
    set path [file join $root build tests size kept.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set design [punvar::design::load $path]
    list [dict get $design nqs_kept] [dict get $design rp_model] [dict get $design fingers]
} -result {{loss_variation_db loss_mean_db} sky130_fd_pr__res_high_po_2p85 48}

# Eq. (7) through the Rp step, on the cell of an ideal resistor and
# capacitor in series: its mean series loss is that resistor

proc ideal_state {rs} {
    set omega [expr {2 * acos(-1) * 2.44e9}]
    set terms {}
    # the seven wiring ratios of a term, each a complex zero
    set ratios [lrepeat 14 0.0]
    foreach vctl {0.0 1.0 2.0 3.3} c {1e-12 1.5e-12 2e-12 2.5e-12} {
        lappend terms [list $vctl [list $rs [expr {-1.0 / ($omega * $c)}]] $ratios 0.0]
    }
    return [dict create omega $omega terms [dict create tt $terms]]
}

proc ideal_design {} {
    dict create form pair_n w 5 l 2 fingers 1 rows 1 rp_w 1.41 rp_l 3.0
}

test size-eq7-rp {Eq. (7) on an ideal cell gives the reference values} -setup {
    rename punvar::predict::wiring real_wiring
    proc punvar::predict::wiring {design} {
        dict create rf 0 gnd 0 gate 0 body 0 shared 0 rf_gnd 0 rf_tune 0 tune_gnd 0
    }
} -body {
    set values {}
    foreach rs {2.5 4.5} {
        lassign [punvar::size::eq7_rp [ideal_state $rs] [ideal_design]] mean rp
        lappend values [format %.4f $mean] [format %.1f $rp]
    }
    set values
} -cleanup {
    rename punvar::predict::wiring {}
    rename real_wiring punvar::predict::wiring
} -result {2.5000 1002.5 4.5000 560.0}

# Rp lengths of the trim, on a table of R = 200 + 230 l + 6 / l

set line_table {cells {1.41 {1 {tt 436.0} 2 {tt 663.0} 4 {tt 1121.5}}}}

test size-lengths-window {the trim's lengths lie within a factor of three of Eq. (7), on the 0.01 um grid} -body {
    set lengths [punvar::size::lengths $line_table 1.41 700.0 0.5 20.0]
    set ohms {}
    foreach length $lengths {
        lappend ohms [punvar::predict::rp_ohm $line_table 1.41 $length tt]
    }
    set off {}
    foreach length $lengths ohm $ohms {
        if {$ohm < 700.0 / 3 * 0.99 || $ohm > 2100.0 * 1.01 || $length ne [format %.2f $length]} {
            lappend off $length
        }
    }
    list [expr {[llength $lengths] > 30}] $off [lindex $lengths 0] [expr {[lindex $lengths end] > 8.0}]
} -result {1 {} 0.50 1}

test size-lengths-clipped {a window past the longest Rp that fits is cut there} -body {
    lindex [punvar::size::lengths $line_table 1.41 2000.0 0.5 3.0] end
} -result 3.00

test size-lengths-none {a window wholly above the longest Rp gives no length} -body {
    punvar::size::lengths $line_table 1.41 9000.0 0.5 3.0
} -result {}

# fit tables

test size-fits-missing {a missing fit table fails} -body {
    punvar::fits::folder [file join $cases absent] pair_n
} -returnCodes error -match glob -result {fit file *absent/pair_n.tcl can't be read}

test size-fits-garbled {a garbled fit table fails} -body {
    punvar::fits::folder [file join $cases garbled] pair_n
} -returnCodes error -match glob -result {fit file *garbled/pair_n.tcl can't be read as Tcl*}

test size-fits-nokit {a form made of the device of kit nokit fails against the kit's device fit} -body {
    set fits [punvar::fits::folder [file join $cases nokit] pair_n $fits_folder]
    punvar::predict::terms [dict get $fits form] [dict get $fits device] 5 2 tt
} -returnCodes error -result {form pair_n is made of nokit_nfet, not sky130_fd_pr__nfet_g5v0d10v5}

test size-rp-table-garbled {an Rp table holding a word for a resistance fails} -body {
    punvar::fits::load_resistor [file join $cases rp_garbled.tcl]
} -returnCodes error -match glob -result {fit file *rp_garbled.tcl: w 1.41, l 3, tt holds "ohm"}

test size-margins-missing {margins without the mean loss band fail} -body {
    punvar::design::margins [file join $cases margins_short.tcl]
} -returnCodes error -match glob -result {margins file *margins_short.tcl has no loss_mean_db}

test size-margins-negative {a negative guard band fails} -body {
    punvar::design::margins [file join $cases margins_negative.tcl]
} -returnCodes error -match glob -result {margins file *: phase_range_deg is "-1.0", not a number of at least 0}

# the search on the kit fits

test size-search-first-block {the first block's geometry, W 5 um and L 2 um, needs fewer fingers than it has} -body {
    set fits [dict create pair_n [punvar::fits::folder $fits_folder pair_n] \
        resistor [punvar::fits::load_resistor [file join $fits_folder sky130_fd_pr__res_high_po.tcl]]]
    set nqs [dict create pair_n [punvar::fits::folder [file join $fits_folder nqs] pair_n $fits_folder]]
    set corners {}
    foreach corner [punvar::corners::read $limits] {
        lappend corners [dict get $corner name]
    }
    set state [punvar::size::setup $fits $nqs pair_n 5 2 $corners]
    set base [dict merge {rp_model sky130_fd_pr__res_high_po_1p41 rp_w 1.41 rp_l 3.0} $punvar::size::bias]
    set found [punvar::size::search $state $base $rows 10000]
    list [dict get $found meets] [expr {[dict get $found count] % 4}] [expr {[dict get $found count] < 56}] \
        [expr {[punvar::figures::worst [dict get $found figures] phase_range_deg min] >= $phase_line}]
} -result {1 0 1 1}

# the bypass grid taken lower while the winner sits at its least ratio

test lower-ratio-least {a single winner at the least ratio takes the grid to two thirds of it, the ratios in either order} -body {
    set winner {form single_n bypass_ratio 0.5}
    list [punvar::size::lower_ratio $winner {0.5 0.75 1 4.5}] [punvar::size::lower_ratio $winner {4.5 1 0.75 0.5}]
} -result {0.33 0.33}

test lower-ratio-above {a winner above the least ratio stops the grid, the ratios in either order} -body {
    set winner {form single_p bypass_ratio 0.75}
    list [punvar::size::lower_ratio $winner {0.5 0.75 1}] [punvar::size::lower_ratio $winner {1 0.75 0.5}]
} -result {{} {}}

test lower-ratio-pair {a pair winner has no bypass to take lower} -body {
    punvar::size::lower_ratio {form pair_n bypass_ratio {}} {0.5 1}
} -result {}

test lower-ratio-none {no winner takes the grid no lower} -body {
    punvar::size::lower_ratio "" {0.5 1}
} -result {}

test lower-ratio-floor {two thirds of 0.15 is the floor of 0.1 and is taken; two thirds of 0.1 lies past it} -body {
    list [punvar::size::lower_ratio {form single_n bypass_ratio 0.15} {0.15 0.22}] \
        [punvar::size::lower_ratio {form single_n bypass_ratio 0.1} {0.1 0.15}]
} -result {0.1 {}}

test size-jobs-singles {a lower ratio searches both singles at every geometry and no pair} -body {
    set jobs [punvar::size::jobs {0.33} 0]
    list [llength $jobs] [lsort -unique [lmap job $jobs {lindex $job 0}]] [lsort -unique [lmap job $jobs {lindex $job 3}]]
} -result {48 {single_n single_p} 0.33}

test size-jobs-all {the first search holds every pair geometry once and every single geometry at seven ratios} -body {
    llength [punvar::size::jobs]
} -result [expr {2 * 24 + 2 * 24 * 7}]

cleanupTests
