package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set fits_folder [file join $root build fits]
set fits [punvar::fits::folder $fits_folder pair_n]
set omega [punvar::fits::omega [dict get $fits form]]
set op [punvar::fits::op_at [dict get $fits device] 5 2 tt 1.0]
set share [dict get $fits form shares tt]

# A nodal solve of one pair_n cell with its wiring as lumped elements: the
# second calculation for the first-order ratios. rf is driven at 1 V.
proc exact_pair {op omega share wiring} {
    set overlap [expr {[dict get $op cgt] - [dict get $op cgc] - [dict get $op cgb]}]
    set branches {}
    foreach {a b r} [list rf s1 [dict get $wiring rf] s2 gnd [dict get $wiring gnd] \
            body gnd [dict get $wiring body] g1 tune [expr {[dict get $wiring gate] / 2.0}] \
            g2 tune [expr {[dict get $wiring gate] / 2.0}]] {
        lappend branches [list $a $b [list [expr {1.0 / $r}] 0.0]]
    }
    foreach {sd g} {s1 g1 s2 g2} {
        lappend branches [list $sd $g [list 0.0 [expr {$omega * ([dict get $op cgc] + $overlap)}]]]
        lappend branches [list $sd body [list 0.0 [expr {$omega * ([dict get $op cbc] + [dict get $op cj])}]]]
        lappend branches [list $g body [list 0.0 [expr {$omega * [dict get $op cgb]}]]]
    }
    lappend branches [list tune ctl [list [expr {1.0 / $share}] 0.0]]
    set nodes {s1 s2 body g1 g2 tune}
    set fixed {rf {1.0 0.0} gnd {0.0 0.0} ctl {0.0 0.0}}
    set n [llength $nodes]
    set matrix [lrepeat $n [lrepeat $n {0.0 0.0}]]
    set vector [lrepeat $n {0.0 0.0}]
    foreach branch $branches {
        lassign $branch a b y
        foreach {here there} [list $a $b $b $a] {
            set i [lsearch -exact $nodes $here]
            if {$i < 0} {
                continue
            }
            lset matrix $i $i [punvar::complex::add [lindex $matrix $i $i] $y]
            set j [lsearch -exact $nodes $there]
            if {$j >= 0} {
                lset matrix $i $j [punvar::complex::sub [lindex $matrix $i $j] $y]
            } else {
                lset vector $i [punvar::complex::add [lindex $vector $i] [punvar::complex::mul $y [dict get $fixed $there]]]
            }
        }
    }
    set voltages [punvar::complex::solve $matrix $vector]
    set s1 [lindex $voltages 0]
    set current [punvar::complex::scale [punvar::complex::sub {1.0 0.0} $s1] [expr {1.0 / [dict get $wiring rf]}]]
    return [punvar::complex::div {1.0 0.0} $current]
}

# the first-order impedance of the same cell
proc first_order {op omega share wiring} {
    set ratios [punvar::predict::cell_ratios pair_n $op $omega $share]
    set none [dict create rf 1e-9 gnd 1e-9 body 1e-9 gate 1e-9]
    set z [exact_pair $op $omega $share $none]
    foreach name {rf gnd gate body} {
        set z [punvar::complex::add $z [punvar::complex::scale [dict get $ratios $name] [dict get $wiring $name]]]
    }
    return $z
}

# At 1 V and tt the cell is about 5.5 kohm; 100 ohm in one place moves its
# series loss by up to 100 ohm, which the first order must give within 5 %.
foreach {name wiring} {
    rf {rf 100.0 gnd 1e-9 body 1e-9 gate 1e-9}
    gnd {rf 1e-9 gnd 100.0 body 1e-9 gate 1e-9}
    gate {rf 1e-9 gnd 1e-9 body 1e-9 gate 100.0}
    body {rf 1e-9 gnd 1e-9 body 100.0 gate 1e-9}
} {
    test predict-first-order-$name "the first-order series loss of $name wiring against a nodal solve" -body {
        set none [dict create rf 1e-9 gnd 1e-9 body 1e-9 gate 1e-9]
        set base [lindex [exact_pair $op $omega $share $none] 0]
        set exact [expr {[lindex [exact_pair $op $omega $share $wiring] 0] - $base}]
        set approximate [expr {[lindex [first_order $op $omega $share $wiring] 0] - $base}]
        list [expr {$exact > 1.0}] [expr {abs($approximate / $exact - 1.0) < 0.05}]
    } -result {1 1}
}

test predict-ratio-rf {the rf wiring carries the whole port current} -body {
    set ratios [punvar::predict::cell_ratios pair_n $op $omega $share]
    dict get $ratios rf
} -result {1.0 0.0}

# single_p's gate current splits between the channel and the body in the
# ratio of cgc plus overlap to cgb, so the body carries cgb/cgt of the port
# current, and pair_p carries no body ratio
test predict-ratio-body-p {single_p's body ratio is (cgb/cgt)^2, pair_p's zero} -body {
    set single [punvar::predict::cell_ratios single_p $op $omega $share {0.0 1e-3}]
    set pair [punvar::predict::cell_ratios pair_p $op $omega $share]
    set expected [expr {([dict get $op cgb] / [dict get $op cgt]) ** 2}]
    list [expr {abs([lindex [dict get $single body] 0] / $expected - 1.0) < 1e-9}] \
        [expr {abs([lindex [dict get $single body] 1]) < 1e-12}] [dict get $pair body]
} -result {1 1 {0.0 0.0}}

test predict-form-unknown {a form that punvar does not know has no floorplan model} -body {
    punvar::predict::cell_ratios triple_n $op $omega $share
} -returnCodes error -result {the floorplan model has no form triple_n}

test predict-single-no-bypass {a single's cell without its bypass fails} -body {
    punvar::predict::cell_ratios single_n $op $omega $share
} -returnCodes error -result {a single_n cell needs its bypass as a complex admittance}

# junction share

test predict-junction-scale {the junction of a finger against the characterised array} -body {
    set design {w 5 fingers 56 rows 4}
    list [punvar::predict::junction_scale $design] \
        [format %.6f [punvar::predict::junction_scale {w 5 fingers 56 rows 2}]] \
        [format %.6f [punvar::predict::junction_scale {w 5 fingers 104 rows 4}]]
} -result [list 1.0 [format %.6f [expr {(1 + 2 / 56.0) / (1 + 4 / 56.0)}]] \
    [format %.6f [expr {(1 + 4 / 104.0) / (1 + 4 / 56.0)}]]]

# Gamma without wiring is the kit table alone

test predict-no-wiring {without wiring, Gamma follows from the kit admittance, Rp and the load} -body {
    set terms [punvar::predict::terms [dict get $fits form] [dict get $fits device] 5 2 tt]
    set wiring {rf 0 gnd 0 gate 0 body 0 shared 0 rf_gnd 0 rf_tune 0 tune_gnd 0}
    set row [lindex [punvar::predict::gamma $terms 56 $wiring 1000.0 $omega] 20]
    lassign [punvar::fits::admittance [dict get $fits form] 5 2 tt 1.0 56] g b
    set y [list [expr {($g + 1e-3) * 50}] [expr {($b + $omega * 50e-15) * 50}]]
    set expected [punvar::complex::div [punvar::complex::sub {1.0 0.0} $y] [punvar::complex::add {1.0 0.0} $y]]
    list [lindex $row 0] [expr {abs([lindex $row 1] - [lindex $expected 0]) < 1e-12}] \
        [expr {abs([lindex $row 2] - [lindex $expected 1]) < 1e-12}]
} -result {1.00 1 1}

# Rp table

test predict-rp-points {the Rp fit goes through the three measured lengths} -body {
    set table [dict get $fits resistor]
    set off {}
    foreach w {0.35 1.41 5.73} {
        foreach l {1 3 10} {
            set measured [dict get $table cells $w $l tt]
            if {abs([punvar::predict::rp_ohm $table $w $l tt] / $measured - 1.0) > 1e-9} {
                lappend off "$w $l"
            }
        }
    }
    set off
} -result {}

test predict-rp-hand {a + b l + c / l through three hand-made points} -body {
    # R = 200 + 230 l + 6 / l
    set table {cells {1.41 {1 {tt 436.0} 2 {tt 663.0} 4 {tt 1121.5}}}}
    format %.4f [punvar::predict::rp_ohm $table 1.41 3.0 tt]
} -result [format %.4f [expr {200 + 230 * 3.0 + 6 / 3.0}]]

test predict-rp-width {an Rp width off the table fails} -body {
    punvar::predict::rp_ohm [dict get $fits resistor] 1.0 3 tt
} -returnCodes error -result {the Rp table has no width 1}

test predict-rp-lengths {an Rp table with two lengths of a width fails} -body {
    punvar::predict::rp_ohm {cells {1.41 {1 {tt 436.0} 2 {tt 663.0}}}} 1.41 3 tt
} -returnCodes error -result {the Rp table has 2 lengths of width 1.41, not 3}

cleanupTests
