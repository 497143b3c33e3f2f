package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases forms]
set fits_folder [file join $root build fits]
set limits [file join $root signoff phase_term.limits.toml]
set corners [punvar::corners::read $limits]
set scratch [file join $root build tests forms]
file delete -force $scratch
file mkdir $scratch
set mim_path [file join $fits_folder sky130_fd_pr__cap_mim_m3_2.tcl]
set mim [punvar::fits::load_bypass $mim_path]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the bypass MIM table

test mim-check-rectangle {the fit from the squares gives the measured 10 by 30 um MIM within 0.1 % at every corner} -body {
    set worst 0.0
    foreach corner [lmap item $corners {dict get $item name}] {
        lassign [punvar::fits::mim_rc $mim 10 30 $corner] - c
        set measured [dict get $mim cells 10 30 $corner c]
        set worst [expr {max($worst, abs($c * 1e15 / $measured - 1.0))}]
    }
    puts [format "MIM 10 by 30 um: fit within %.4f %% of the measured value" [expr {100 * $worst}]]
    expr {$worst < 0.001}
} -result 1

# The kit's combined card is an area term on widened sides: 2.0 fF/um2 and
# 0.15 um at tt, 2.23 and 0.245 um with high caps, 1.78 and 0.055 um with
# low caps. 20 by 25 um gives 2.0 * 20.15 * 25.15 = 1013.5 fF at tt.
test mim-hand {the fit of a 20 by 25 um MIM against the card's area term by hand, at tt and the two cap corners} -body {
    set rows {}
    foreach {corner per_um2 widening} {tt 2.0 0.15 passive_high_hot 2.23 0.245 passive_low_cold 1.78 0.055} {
        lassign [punvar::fits::mim_rc $mim 20 25 $corner] r c
        set hand [expr {$per_um2 * (20 + $widening) * (25 + $widening) * 1e-15}]
        lappend rows [expr {abs($c / $hand - 1.0) < 0.002}]
    }
    set rows
} -result {1 1 1}

test mim-missing {a missing MIM table fails} -body {
    punvar::fits::load_bypass [file join $cases absent.tcl]
} -returnCodes error -match glob -result {fit file * can't be read}

test mim-garbled {a MIM table with a negative capacitance fails} -body {
    punvar::fits::load_bypass [write_file [file join $scratch garbled.tcl] \
        "set fit {device m frequency 2.44e9 cells {4 {4 {tt {r 0 c -3}}} 12 {12 {tt {r 0 c 290}}} 36 {36 {tt {r 0 c 2600}}}}}\n"]
} -returnCodes error -match glob -result {fit file *: MIM w 4, l 4 at tt has no valid c}

test mim-two-squares {a MIM table of two squares at a corner fails} -body {
    punvar::fits::load_bypass [write_file [file join $scratch two.tcl] \
        "set fit {device m frequency 2.44e9 cells {4 {4 {tt {r 0 c 34}}} 12 {12 {tt {r 0 c 290}}}}}\n"]
} -returnCodes error -match glob -result {fit file * holds fewer than three MIM squares at tt}

# the length of a single's MIM

test mim-length-least {the MIM length holds the capacitance, and 0.01 um less does not} -body {
    set farads 1.2e-12
    set length [punvar::size::mim_length $mim 30.0 $farads]
    lassign [punvar::fits::mim_rc $mim 30.0 $length tt] - at
    lassign [punvar::fits::mim_rc $mim 30.0 [expr {$length - 0.01}] tt] - below
    list [expr {$at >= $farads}] [expr {$below < $farads}]
} -result {1 1}

test mim-length-past {a capacitance just past a length's moves to the next 0.01 um} -body {
    lassign [punvar::fits::mim_rc $mim 30.0 20.0 tt] - exact
    list [punvar::size::mim_length $mim 30.0 $exact] [punvar::size::mim_length $mim 30.0 [expr {$exact * 1.0001}]]
} -result {20.00 20.01}

test mim-length-narrow {a MIM narrower than the least side fails} -body {
    punvar::size::mim_length $mim 1.5 1e-13
} -returnCodes error -result {a MIM width of 1.5 um is under the least side of 2.0 um}

# the floorplan of a single

set single [punvar::design::load [file join $cases single_n.tcl]]

test floorplan-single-odd {a single's strips must face its bars in twos} -body {
    punvar::floorplan::place [dict replace $single fingers 45 rows 3]
} -returnCodes error -result {a single's strips (3) face its gate bars in twos, so they must be even}

test floorplan-single-plate {a single's plate covers its array, its MIM is the design's, and a longer MIM raises the box} -body {
    set place [punvar::floorplan::place $single]
    lassign [dict get $place plate] x1 y1 x2 y2
    lassign [dict get $place mim] m1 n1 m2 n2
    set taller [punvar::floorplan::place [dict replace $single mim_l 80.0]]
    list [expr {$x1 < [dict get $place array_x] && $x2 >= [dict get $place array_end]}] \
        [expr {abs($m2 - $m1 - [dict get $single mim_w]) < 1e-6 && abs($n2 - $n1 - [dict get $single mim_l]) < 1e-6}] \
        [expr {$m1 - $x1 >= $punvar::floorplan::plate_surround - 1e-6 && $x2 - $m2 >= $punvar::floorplan::plate_surround - 1e-6}] \
        [expr {[dict get $taller height] - [dict get $place height] > 40.0}]
} -result {1 1 1 1}

test floorplan-single-wide-mim {a MIM wider than the plate allows fails} -body {
    punvar::floorplan::place [dict replace $single mim_w 40.0]
} -returnCodes error -result {a MIM 40.0 um wide does not fit the plate over this array}

# The drawn single_n test design, extracted: the capacitance estimate of the
# singles should come within 10 % of it in each net pair.
test floorplan-single-extracted {the single_n capacitance model against the extraction of its test design, within 10 %} -body {
    set extracted [punvar::design::read_data [file join $cases single_n_extracted.tcl] "extracted capacitances" extracted]
    set modelled [punvar::capacitance::capacitances $single]
    set far {}
    foreach name {rf_gnd rf_tune tune_gnd} {
        set ratio [expr {[dict get $modelled $name] * 1e15 / [dict get $extracted $name]}]
        puts [format "single_n %s: model %.2f fF, extracted %.2f fF" $name [expr {[dict get $modelled $name] * 1e15}] [dict get $extracted $name]]
        if {abs($ratio - 1.0) > 0.1} {
            lappend far $name
        }
    }
    set far
} -result {}

test floorplan-single-nets {a single_n's buses are all rf, a single_p's all tune} -body {
    list [lsort -unique [lmap bus [dict get [punvar::floorplan::place $single] buses] {lindex $bus 0}]] \
        [lsort -unique [lmap bus [dict get [punvar::floorplan::place [dict replace $single form single_p]] buses] {lindex $bus 0}]]
} -result {rf tune}

# choosing among the forms

proc result {form area lv {meets 1} {phase 50.0}} {
    set nqs [dict create tt [dict create loss_variation_db $lv]]
    set figures [dict create tt [dict create phase_range_deg $phase]]
    return [dict create form $form area $area nqs $nqs meets $meets figures $figures]
}

test choose-single-pair {the smaller block wins, a single against a pair, in both orders} -body {
    set single [result single_n 1534.0 5.9]
    set pair [result pair_n 2634.0 3.7]
    list [dict get [punvar::size::choose [list $single $pair]] form] \
        [dict get [punvar::size::choose [list $pair $single]] form]
} -result {single_n single_n}

test choose-single-pair-tie {on equal blocks the smaller NQS loss variation wins, in both orders} -body {
    set single [result single_n 2000.0 5.9]
    set pair [result pair_n 2000.0 3.7]
    list [dict get [punvar::size::choose [list $single $pair]] form] \
        [dict get [punvar::size::choose [list $pair $single]] form]
} -result {pair_n pair_n}

test best-of-failing {with none passing, the best worst-corner phase range is kept, in both orders} -body {
    set low [result single_p 2000.0 1.0 0 40.1]
    set high [result single_p 6000.0 1.0 0 41.2]
    list [dict get [punvar::size::best_of [list $low $high]] area] [dict get [punvar::size::best_of [list $high $low]] area]
} -result {6000.0 6000.0}

test best-of-passing {a passing candidate is kept over a failing one with more phase range} -body {
    set pass [result single_n 3000.0 1.0 1 48.5]
    set fail [result single_n 1000.0 1.0 0 47.9]
    list [dict get [punvar::size::best_of [list $pass $fail]] area] [dict get [punvar::size::best_of [list $fail $pass]] area]
} -result {3000.0 3000.0}

test worst-at-order {the worst corner of a min and a max figure, the corners given in both orders} -body {
    set one {a {phase_range_deg 48.0 loss_variation_db 0.2} b {phase_range_deg 47.0 loss_variation_db 0.3}}
    set two {b {phase_range_deg 47.0 loss_variation_db 0.3} a {phase_range_deg 48.0 loss_variation_db 0.2}}
    list [punvar::figures::worst_at $one phase_range_deg min] [punvar::figures::worst_at $two phase_range_deg min] \
        [punvar::figures::worst_at $one loss_variation_db max] [punvar::figures::worst_at $two loss_variation_db max]
} -result {{47.0 b} {47.0 b} {0.3 b} {0.3 b}}

# the prediction of a single's bypass

set kit [dict create]
foreach form {pair_n pair_p single_n single_p} {
    dict set kit $form [punvar::fits::folder $fits_folder $form]
}

test terms-bypass-same {a single's terms with its characterised bypass given equal those without it} -body {
    set form_fit [dict get $kit single_n form]
    set device_fit [dict get $kit single_n device]
    set given [punvar::predict::terms $form_fit $device_fit 5 2 tt [punvar::fits::bypass_y $form_fit 5 2 tt]]
    set plain [punvar::predict::terms $form_fit $device_fit 5 2 tt]
    expr {$given eq $plain}
} -result 1

foreach form {single_n single_p} {
    test cell-port-$form "the $form cell solved by hand equals the quasi-static network of fits, at three biases" -body {
        set form_fit [dict get $kit $form form]
        set device_fit [dict get $kit $form device]
        set omega [punvar::fits::omega $form_fit]
        set share [dict get $form_fit shares ff_hot]
        set bypass [list 1e-6 [expr {$omega * 2e-12}]]
        set worst 0.0
        foreach vctl {0.0 0.9 3.3} {
            set op [punvar::fits::op_at $device_fit 5 2 ff_hot $vctl]
            set net [punvar::fits::network $form $op $omega $share $bypass 0 0 5 2]
            set hand [lindex [punvar::predict::single_cell $form $op $omega $share $bypass] 1]
            set difference [punvar::complex::abs2 [punvar::complex::sub $net $hand]]
            set worst [expr {max($worst, sqrt($difference / [punvar::complex::abs2 $net]))}]
        }
        expr {$worst < 1e-9}
    } -result 1
}

test cell-port-pair {the hand solution is for the singles only} -body {
    punvar::predict::single_cell pair_n {cgc 1 cgb 1 cgt 3 cbc 1 cj 1} 1.0 1.0 {0.0 1.0}
} -returnCodes error -result {the cell is solved by hand for the singles, not pair_n}

test terms-bypass-pair {a pair given a bypass fails} -body {
    punvar::predict::terms [dict get $kit pair_n form] [dict get $kit pair_n device] 5 2 tt {0.0 1e-3}
} -returnCodes error -result {form pair_n has no bypass}

# Rp standing for a search's Rp

test physical-rp-nearest {the length whose typical Rp is nearest the value} -body {
    set table [dict get $kit pair_n resistor]
    set length [punvar::forms::physical_rp $table 1.41 500.0]
    set here [punvar::predict::rp_ohm $table 1.41 $length tt]
    set below [punvar::predict::rp_ohm $table 1.41 [expr {$length - 0.01}] tt]
    set above [punvar::predict::rp_ohm $table 1.41 [expr {$length + 0.01}] tt]
    expr {abs($here - 500.0) <= abs($below - 500.0) && abs($here - 500.0) <= abs($above - 500.0)}
} -result 1

test physical-rp-range {an Rp below the shortest length fails} -body {
    punvar::forms::physical_rp [dict get $kit pair_n resistor] 1.41 10.0
} -returnCodes error -result {no res_high_po of width 1.41 between 0.5 and 100 um gives 10.0 ohm}

test design-of-wider {an Rp that the 1.41 um width reaches only below 0.5 um is drawn in the next wider width} -body {
    set table [dict get $kit pair_n resistor]
    set low [punvar::predict::rp_ohm $table 1.41 0.5 tt]
    set result [dict create rp [expr {0.9 * $low}] design [punvar::design::load [file join $cases pair_p.tcl]]]
    set design [punvar::forms::design_of $result $table]
    list [dict get $design rp_model] [dict get $design rp_w] \
        [expr {abs([punvar::predict::rp_ohm $table 2.85 [dict get $design rp_l] tt] / (0.9 * $low) - 1.0) < 0.01}]
} -result {sky130_fd_pr__res_high_po_2p85 2.85 1}

test design-of-none {an Rp that no width reaches fails} -body {
    set result [dict create rp 1.0 design [punvar::design::load [file join $cases pair_p.tcl]]]
    punvar::forms::design_of $result [dict get $kit pair_n resistor]
} -returnCodes error -result {no res_high_po of width 1.41, 2.85, 5.73 gives 1.0 ohm between 0.5 and 100 um}

test design-of-garbled {an Rp table without the width fails with its own error, not as a width out of reach} -body {
    set result [dict create rp 500.0 design [punvar::design::load [file join $cases pair_p.tcl]]]
    punvar::forms::design_of $result [dict create cells {}]
} -returnCodes error -result {the Rp table has no width 1.41}

# the lumped netlist

set lumped_path [write_file [file join $scratch lumped_case.spice] "* netlist\n.subckt phase_term rf ctl gnd\nXM_A\[1\] rf tune rf gnd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5\n+ nf=1\nXM_A\[0\] rf tune rf gnd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5\n+ nf=1\n.ends\n"]
set lumps {rf 20.0 gnd 0.0 gate 100.0 body 10.0 shared 0.0 rf_gnd 1e-14 rf_tune 2e-15 tune_gnd 3e-15}

test lumped-single {each finger of a single reaches rf, tune and gnd through its own resistors} -body {
    set text [punvar::forms::lumped $lumped_path {form single_n fingers 2} $lumps]
    list [regexp -all -line {^R_Da\d rf da\d 20$} $text] [regexp -all -line {^R_Ga\d tune ga\d 100$} $text] \
        [regexp -all -line {^R_B\d b\d gnd 10$} $text] [regexp -line {^C_RF_GND rf gnd 1e-14$} $text]
} -result {2 2 2 1}

test lumped-single_p {a single_p finger's gate reaches rf, its drain and source tune, and its body tune through the well} -body {
    set text [punvar::forms::lumped $lumped_path {form single_p fingers 2} [dict replace $lumps gnd 30.0 body 800.0]]
    list [regexp -all -line {^XM_A\[\d\] da\d ga\d da\d ba\d } $text] [regexp -all -line {^R_Ga\d rf ga\d 20$} $text] \
        [regexp -all -line {^R_Da\d tune da\d 30$} $text] [regexp -all -line {^R_Ba\d tune ba\d 800$} $text]
} -result {2 2 2 2}

test lumped-count {a netlist with another finger count than the design fails} -body {
    punvar::forms::lumped $lumped_path {form single_n fingers 3} $lumps
} -returnCodes error -result {the single_n netlist has 2 fingers where the design has 3}

test lumped-garbled {a finger that the form does not have fails} -body {
    punvar::forms::lumped [write_file [file join $scratch lumped_b.spice] [string map {XM_A XM_B} [punvar::ngspice::read_text $lumped_path]]] \
        {form single_n fingers 2} $lumps
} -returnCodes error -match glob -result {a single_n netlist has no finger XM_B*}

# the rows of the form comparison

# The phase rises by 2, 3, 4 and 5 deg across the window's five points,
# a span of 14 deg, and by far more outside it.
set span_phases {0.0 -40 0.4 -20 0.825 10 1.2 12 1.65 15 2.1 19 2.475 24 3.0 30 3.3 32}
set span_lines [list "vctl gre gim"]
foreach {vctl degrees} $span_phases {
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    lappend span_lines [format "%.3f %.12f %.12f" $vctl [expr {0.5 * cos($radians)}] [expr {0.5 * sin($radians)}]]
}
write_file [file join $scratch span gamma.txt] "[join $span_lines \n]\n"

test forms-row-span {a kit row's span column is the mid-half span of its run, 14 deg by hand, and an NQS row has none} -body {
    set simulated [punvar::restore::rf_figures [file join $scratch span]]
    lassign [punvar::compare::forms_row pair_n kit tt $simulated $simulated] kit_row
    lassign [punvar::compare::forms_row pair_n nqs tt $simulated $simulated] nqs_row
    set lines [split [punvar::compare::forms_check_table [list $kit_row $nqs_row]] \n]
    set spans [lmap line [lrange $lines 3 4] {lindex $line end}]
    set table [punvar::figures::read_table [file join $scratch span gamma.txt]]
    list [format %.6f [lindex $kit_row end]] [format %.2f [punvar::figures::phase_span_mid_deg $table]] $spans
} -result {14.000000 14.00 {14.00 -}}

# each form's schematic, netlisted and run at tt against the prediction
# without wiring, which holds the single's bypass at another size than
# the characterised one

set tt [punvar::corners::named $corners tt]
set library [punvar::ngspice::kit_library]
set bare [dict create rf 0 gnd 0 gate 0 body 0 shared 0 rf_gnd 0 rf_tune 0 tune_gnd 0]
foreach form {pair_n pair_p single_n single_p} {
    test forms-schematic-$form "the $form test design's schematic netlist at tt is within 2 deg and 0.1 dB of its prediction" -body {
        set design [punvar::design::load [file join $cases $form.tcl]]
        set folder [file join $scratch $form]
        punvar::schematic::write $design "tests/cases/forms/$form.tcl" [file join $folder phase_term.sch]
        punvar::schematic::netlist $root [file join $folder phase_term.sch] [file join $folder phase_term.spice]
        set simulated [punvar::restore::simulate [file join $folder phase_term.spice] $tt {} $root \
            [file join $folder runs] $library 1 $form rf]
        set predicted [punvar::predict::design_figures $design [dict get $kit $form] tt "" $bare]
        set close {}
        foreach figure {phase_range_deg loss_variation_db loss_mean_db} goal {2.0 0.1 0.1} {
            set p [dict get $predicted tt $figure]
            set s [dict get $simulated kit tt $figure]
            puts [format "%s %s: predicted %.3f, simulated %.3f" $form $figure $p $s]
            lappend close [expr {abs($p - $s) <= $goal}]
        }
        set close
    } -result {1 1 1}
}

# the lumped schematic of each form's candidate, run by punvar forms

set check_path [file join $root build forms forms_check.tcl]
set check [punvar::design::read_data $check_path "forms check" check]
foreach form {pair_n pair_p single_n single_p} {
    test forms-lumped-$form "punvar forms ran the $form candidate's lumped schematic at every corner within the goal of its prediction" -body {
        set rows [lsearch -all -inline -index 0 [dict get $check rows] $form]
        set kit_rows [lsearch -all -inline -index 1 $rows kit]
        set beyond [lsearch -all -inline -index 0 [dict get $check misses] $form]
        list [expr {[llength $kit_rows] == [llength $corners]}] $beyond
    } -result {1 {}}
}

foreach form {pair_n pair_p single_n single_p} {
    test forms-span-$form "the span column of the $form candidate's kit row at tt is the mid-half span of its run's Gamma table" -body {
        set row [lsearch -inline -index 2 [lsearch -all -inline -index 1 \
            [lsearch -all -inline -index 0 [dict get $check rows] $form] kit] tt]
        set table [punvar::figures::read_table [file join $root build runs forms_$form forms_${form}_rf_tt gamma.txt]]
        expr {[lindex $row 9] == [punvar::figures::phase_span_mid_deg $table]}
    } -result 1
}

cleanupTests
