package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

# The pair floorplan that the wiring and capacitance cases and their six
# extracted variants start from: the 48-finger pair_n block
set design {
    form pair_n device sky130_fd_pr__nfet_g5v0d10v5 w 5 l 2 fingers 48 rows 4
    rp_model sky130_fd_pr__res_high_po_1p41 rp_w 1.41 rp_l 0.67
    rbias_model sky130_fd_pr__res_xhigh_po_0p69 rbias_w 0.69 rbias_l 10.0
}
set block [punvar::design::load [file join $root design phase_term.tcl]]

proc gds_area {path} {
    exec python3 -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print("%.4f" % (box.width() * box.height()))
} $path
}

# placement

test floorplan-area-gds {the bounding box of the design equals that of the drawn GDS} -body {
    set built [file join $root build gds phase_term.gds]
    expr {abs([punvar::floorplan::area $::block] - [gds_area $built]) < 1e-3}
} -result 1

test floorplan-rows {the buses alternate gnd and rf, one more than the rows} -body {
    set place [punvar::floorplan::place [dict replace $::design fingers 12 rows 3]]
    list [dict get $place per_row] [lsearch -all -inline -index 0 [dict get $place buses] *] \
        [llength [dict get $place strips]]
} -match glob -result {4 {{gnd * *} {rf * *} {gnd * *} {rf * *}} 3}

test floorplan-uneven {fingers that do not divide into the rows fail} -body {
    punvar::floorplan::place [dict replace $::design fingers 10 rows 4]
} -returnCodes error -result {fingers (10) must divide evenly into 4 rows}

# wiring, against hand sums

test floorplan-cuts {contact cuts follow the squares-grid of CONT and MCON} -body {
    list [punvar::floorplan::cuts licon 4.88] [punvar::floorplan::cuts mcon 4.88] \
        [punvar::floorplan::cuts licon 0.17] [punvar::floorplan::cuts licon 0.50] \
        [punvar::floorplan::cuts licon 0.51]
} -result {14 14 1 1 2}

# 185/14 + 9.3/14 for the cuts, 0.125 ohm/sq over (0.25 + 2.5) um of a
# 0.23 um strap
test floorplan-region {one region's contacts and strap at W 5 um} -body {
    format %.4f [punvar::floorplan::region_ohm 5]
} -result [format %.4f [expr {185.0 / 14 + 9.3 / 14 + 0.125 * 2.75 / 0.23}]]

# One row of two fingers (rows 1): the gnd bus 0 feeds the lower strip,
# the rf bus 1 the upper. Each side is summed here power by power.
test floorplan-side-hand {the rf side of a one-row array of two fingers} -body {
    set small [dict replace $::design fingers 2 rows 1]
    set place [punvar::floorplan::place $small]
    set pitch [dict get $place pitch]
    set array_x [dict get $place array_x]
    set rf_x [dict get $place rf_x]
    set height [dict get $place height]
    lassign [lindex [dict get $place buses] 1] - y1 y2
    set tower [expr {$rf_x + 2.5}]
    set middle [expr {($array_x + $rf_x + 5.0) / 2.0}]
    set regions {}
    foreach j {0 1 2} share {0.25 0.5 0.25} {
        lappend regions [list [expr {$array_x + $j * $pitch + 0.145}] $share]
    }
    # strap, then metal2 to the middle, with the whole current
    set power [expr {0.047 / 5.0 * ($height - 0.25 - ($y1 + $y2) / 2.0)}]
    set power [expr {$power + 0.125 / 1.5 * abs($tower - $middle)}]
    # metal1 from the middle to the regions left and right of it
    set left {}
    set right {}
    foreach region $regions {
        if {[lindex $region 0] < $middle} {
            set left [linsert $left 0 $region]
        } else {
            lappend right $region
        }
    }
    foreach half [list $left $right] {
        set current 0.0
        foreach region $half {
            set current [expr {$current + [lindex $region 1]}]
        }
        set x $middle
        foreach region $half {
            lassign $region at share
            set power [expr {$power + 0.125 / 1.5 * abs($x - $at) * $current ** 2}]
            set power [expr {$power + [punvar::floorplan::region_ohm 5] * $share ** 2}]
            set current [expr {$current - $share}]
            set x $at
        }
    }
    # diffusion: 114 ohm/sq over 0.145 um of 5 um, both sides of each finger
    set power [expr {$power + 2 * 114.0 * 0.145 / 5.0 / 2.0 * 0.25}]
    lassign [punvar::floorplan::side_ohm $small $place rf] model
    expr {abs($model - $power) < 1e-9 * $power}
} -result 1

test floorplan-gate {the gate poly of a pair counts w/2 over l squares a finger} -body {
    dict get [punvar::floorplan::wiring $::design] gate
} -result [expr {2.0 * 48.2 * [dict get $design w] / 2.0 / [dict get $design l]}]

# The wiring of six floorplans of the first block's fingers, drawn by
# layout/phase_term.tcl, extracted with signoff extract and measured with
# punvar::compare::extracted_wiring: rf, gnd, body and shared per pair, in
# ohm. make compare measures the first two again in every CI run.
set extracted {
    {rows 4 fingers 56 w 5} {78.89 63.34 541.99 38.46}
    {rows 2 fingers 56 w 5} {209.14 115.30 563.83 97.81}
    {rows 8 fingers 56 w 5} {54.14 51.05 652.34 27.78}
    {rows 4 fingers 40 w 5} {53.55 45.22 443.30 21.68}
    {rows 4 fingers 80 w 5} {130.60 99.85 709.82 73.02}
    {rows 4 fingers 56 w 3} {86.59 71.72 571.72 36.78}
}

proc off_by {names limit} {
    set off {}
    foreach {change reference} $::extracted {
        set wiring [punvar::predict::wiring [dict merge $::design {fingers 56 rows 4 rp_l 3.0} $change]]
        foreach name {rf gnd body shared} value $reference {
            if {$name ni $names} {
                continue
            }
            set ratio [expr {[dict get $wiring $name] / $value}]
            if {abs($ratio - 1.0) > $limit} {
                lappend off [list $change $name [format %.3f $ratio]]
            }
        }
    }
    return $off
}

test floorplan-extracted {the rf and gnd wiring of six floorplans lie within 12 % of their extraction} -body {
    off_by {rf gnd} 0.12
} -result {}

test floorplan-extracted-body {the body return of six floorplans lies within 12 % of their extraction} -body {
    off_by body 0.12
} -result {}

test floorplan-extracted-shared {the part of the body return shared with gnd lies within 12 % of its extraction} -body {
    off_by shared 0.12
} -result {}

# the wiring capacitance of the same six floorplans by net pair, in fF, from
# punvar::compare::extracted_caps
set extracted_caps {
    {rows 4 fingers 56 w 5} {20.94 52.94 93.89}
    {rows 2 fingers 56 w 5} {13.98 51.88 90.57}
    {rows 8 fingers 56 w 5} {34.86 55.05 101.35}
    {rows 4 fingers 40 w 5} {19.78 38.42 69.34}
    {rows 4 fingers 80 w 5} {22.68 74.71 130.73}
    {rows 4 fingers 56 w 3} {17.73 36.27 76.41}
}

test floorplan-caps-extracted {the wiring capacitance of six floorplans lies within 3 % of their extraction} -body {
    set off {}
    foreach {change reference} $::extracted_caps {
        set caps [punvar::capacitance::capacitances [dict merge $::design {fingers 56 rows 4 rp_l 3.0} $change]]
        foreach name {rf_gnd rf_tune tune_gnd} value $reference {
            set ratio [expr {[dict get $caps $name] * 1e15 / $value}]
            if {abs($ratio - 1.0) > 0.03} {
                lappend off [list $change $name [format %.3f $ratio]]
            }
        }
    }
    set off
} -result {}

test floorplan-caps-terms {the terms sum to the three capacitances} -body {
    set caps [punvar::capacitance::capacitances $::design]
    set sums [dict create rf_gnd 0.0 rf_tune 0.0 tune_gnd 0.0]
    foreach term [punvar::capacitance::capacitance_terms $::design] {
        lassign $term name pair value
        dict set sums $pair [expr {[dict get $sums $pair] + $value * 1e-18}]
    }
    set off {}
    foreach name {rf_gnd rf_tune tune_gnd} {
        if {abs([dict get $sums $name] / [dict get $caps $name] - 1.0) > 1e-9} {
            lappend off $name
        }
    }
    set off
} -result {}

# the pFET forms

# The pair_p floorplan of the hand sums below: one bar row of each side
set pair_p {
    form pair_p device sky130_fd_pr__pfet_g5v0d10v5 w 5 l 2 fingers 4 rows 2
    rp_model sky130_fd_pr__res_high_po_1p41 rp_w 1.41 rp_l 1.32
    rbias_model sky130_fd_pr__res_xhigh_po_0p69 rbias_w 0.69 rbias_l 10.0
}

test floorplan-pfet-nets {the pFET forms' buses are tune; pair_p's bars alternate rf and gnd, single_p's are rf} -body {
    set pair [punvar::floorplan::place [dict replace $::pair_p fingers 8 rows 4]]
    list [lsort -unique [lmap bus [dict get $pair buses] {lindex $bus 0}]] \
        [lmap u {0 1 2 3} {punvar::floorplan::bar_net pair_p $u}] \
        [lmap u {0 1} {punvar::floorplan::bar_net single_p $u}] \
        [lmap u {0 1} {punvar::floorplan::bar_net single_n $u}]
} -result {tune {rf gnd rf gnd} {rf rf} {tune tune}}

test floorplan-pair_p-odd {pair_p with an odd number of rows fails, since its sides take alternate bar rows} -body {
    punvar::floorplan::place [dict replace $::pair_p fingers 6 rows 3]
} -returnCodes error -result {pair_p faces its sides' gate bars in alternate rows, so its rows (3) must be even}

test floorplan-bar-net-unknown {a form the floorplan does not know fails} -body {
    punvar::floorplan::bar_net nokit_form 0
} -returnCodes error -result {the floorplan has no form nokit_form}

# The rf band of the one rf bar (row 0) by hand, from the placement:
# its centre at 10.66 + 0.165 = 10.825 um, the pin's middle at 33.61 um,
# so 22.785 um of 5 um metal3 at 0.047 ohm/sq; the band of metal1 and
# metal2 in parallel (0.0625 ohm/sq) is 0.57 um tall, fed evenly over
# 8.79 to 13.08 um (a third of its resistance), and runs on 3.79 um to
# the tower's middle at 16.87 um.
test floorplan-pair_p-band {pair_p's rf band against a hand sum} -body {
    set place [punvar::floorplan::place $::pair_p]
    format %.6f [punvar::floorplan::bands_power $::pair_p $place rf]
} -result [format %.6f [expr {0.047 / 5.0 * 22.785 + 0.0625 * 4.29 / 0.57 / 3.0 + 0.0625 * 3.79 / 0.57}]]

# With four bar rows pair_p's gnd bands are rows 1 and 3, each carrying
# half the current: the strap takes all of it from the pin's middle at
# 59.47 um down to the upper bar's centre at 49.615 um and half of it on to
# the lower one at 23.755 um; each band is fed over 8.79 to 13.08 um and
# runs 5.29 um on to the gnd tower's middle at 3.5 um.
test floorplan-pair_p-bands-four {pair_p's gnd bands with two bars against a hand sum} -body {
    set four [dict replace $::pair_p fingers 8 rows 4]
    format %.6f [punvar::floorplan::bands_power $four [punvar::floorplan::place $four] gnd]
} -result [format %.6f [expr {0.047 / 5.0 * ((59.47 - 49.615) + (49.615 - 23.755) * 0.25) \
    + 2 * 0.25 * (0.0625 * 4.29 / 0.57 / 3.0 + 0.0625 * 5.29 / 0.57)}]]

# The rf side of the same floorplan per finger by hand: four fingers on
# that band, two bar sections of 7 polycont and 6 mcon cuts, a region of
# 14 p-diffusion contacts (585 ohm) and 14 mcon cuts with its 2.75 um
# strap and a quarter of the 0.29 um diffusion at 191 ohm/sq over 5 um,
# and the tune strap's 25.86 um of 0.5 um metal3 carrying one strip in two.
test floorplan-pair_p-rf {pair_p's rf wiring per finger against a hand sum} -body {
    format %.4f [dict get [punvar::floorplan::wiring $::pair_p] rf]
} -result [format %.4f [expr {4 * (0.047 / 5.0 * 22.785 + 0.0625 * 4.29 / 0.57 / 3.0 + 0.0625 * 3.79 / 0.57) \
    + 2 * (152.0 / 7 + 9.3 / 6) + 585.0 / 14 + 9.3 / 14 + 0.125 * 2.75 / 0.23 + 191.0 * 0.29 / 4 / 5 \
    + 4 * 0.047 * 25.86 / 0.5 / 4}]]

test floorplan-wiring-pure {single_p's wiring leaves the floorplan's dimensions as they were} -body {
    set before [punvar::floorplan::area $::pair_p]
    punvar::floorplan::wiring [punvar::design::load [file join $::root tests cases forms single_p.tcl]]
    list [expr {[punvar::floorplan::area $::pair_p] == $before}] $punvar::floorplan::strap_width
} -result {1 5.0}

# The n-well of the same floorplan: the array's 4.87 um and 1.2 um, by
# the buses' 27.36 um and 1.2 um, at 120 aF/um2
test floorplan-pfet-well {the n-well's capacitance to the substrate against a hand product} -body {
    set place [punvar::floorplan::place $::pair_p]
    format %.4e [lindex [punvar::capacitance::pfet_outside $::pair_p $place] 2]
} -result [format %.4e [expr {6.07 * 28.56 * 120e-18}]]

# Each form's test design drawn by the generator: the bounding box of its
# GDS against the floorplan's, and whether it holds an n-well (64/20),
# which the pFET forms need and the nFET forms must not have.
proc draw_case {form} {
    global root
    set folder [file join $root build tests layout $form]
    file delete -force $folder
    file mkdir $folder
    set script [join [list \
        "set design_path [list [file join $root tests cases forms $form.tcl]]" \
        "set gds_path [list [file join $folder phase_term.gds]]" \
        "set lef_path [list [file join $folder phase_term.lef]]" \
        "source [list [file join $root layout phase_term.tcl]]"] \n]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile $rc << $script > magic.log 2>@1
    } finally {
        cd $here
    }
    return [file join $folder phase_term.gds]
}

proc well_shapes {path} {
    exec python3 -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
index = layout.find_layer(64, 20)
top = layout.top_cell()
print(0 if index is None or top.begin_shapes_rec(index).at_end() else 1)
} $path
}

test floorplan-forms-gds {each form's test design is drawn with the floorplan's bounding box, the pFET forms in an n-well} -body {
    set out {}
    foreach form {pair_n pair_p single_n single_p} {
        set case [punvar::design::load [file join $::root tests cases forms $form.tcl]]
        set gds [draw_case $form]
        lappend out $form [expr {abs([punvar::floorplan::area $case] - [gds_area $gds]) < 1e-3}] [well_shapes $gds]
    }
    set out
} -result {pair_n 1 0 pair_p 1 1 single_n 1 0 single_p 1 1}

test floorplan-forms-unknown {the generator refuses a form it does not know} -body {
    set folder [file join $::root build tests layout nokit]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder design.tcl]
    set channel [open $path w]
    puts $channel "set design {[dict replace [punvar::design::load [file join $::root tests cases forms pair_n.tcl]] form nokit_form]}"
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script "set design_path [list $path]\nset gds_path [list [file join $folder phase_term.gds]]\nsource [list [file join $::root layout phase_term.tcl]]"
    catch {exec magic -dnull -noconsole -rcfile $rc << $script 2>@1} log
    list [regexp {draws pair_n, pair_p, single_n and single_p, not nokit_form} $log] [file exists [file join $folder phase_term.gds]]
} -result {1 0}

# The wiring capacitance of the pFET forms' test designs (tests/cases/forms),
# read from their extraction in make compare
test floorplan-pfet-extracted {the pFET forms' capacitance estimate lies within 15 % of the test designs' extraction} -body {
    set off {}
    foreach form {pair_p single_p} {
        set case [punvar::design::load [file join $::root tests cases forms $form.tcl]]
        set extracted [punvar::design::read_data [file join $::root tests cases forms ${form}_extracted.tcl] \
            "extracted capacitances" extracted]
        set caps [punvar::capacitance::capacitances $case]
        foreach name {rf_gnd rf_tune tune_gnd} {
            set ratio [expr {[dict get $caps $name] * 1e15 / [dict get $extracted $name]}]
            if {abs($ratio - 1.0) > 0.15} {
                lappend off [list $form $name [format %.3f $ratio]]
            }
        }
    }
    set off
} -result {}

cleanupTests
