set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib/punvar/design.tcl]
source [file join $root lib/punvar/geometry.tcl]
source [file join $root lib/punvar/floorplan.tcl]
if {![info exists design_path]} {
    set design_path [file join $root design/phase_term.tcl]
}
if {![info exists gds_path]} {
    set gds_path [file join $root build/gds/phase_term.gds]
}
set design [punvar::design::load $design_path]

foreach key {w l fingers rows rp_w rp_l rbias_w rbias_l} {
    set $key [dict get $design $key]
}
set form [dict get $design form]
if {$form ni {pair_n pair_p single_n single_p}} {
    error "layout/phase_term.tcl draws pair_n, pair_p, single_n and single_p, not $form"
}
# the pFET forms lie in an n-well on tune, with n-taps under their buses
set pfet [string match *_p $form]
if {$pfet} {
    lassign {mvpfet mvpdiff mvpdc mvnsubdiff mvnsubdiffcont} fet_type diff_type diff_contact tap_type tap_contact
} else {
    lassign {mvnfet mvndiff mvndc mvpsubdiff mvpsubdiffcont} fet_type diff_type diff_contact tap_type tap_contact
}

# dimensions and positions, shared with the floorplan model
foreach key {bus_height bus_gap bar_gap bar_height endcap ring_width ring_clear strap_width tune_width head_length pin_height} {
    set $key [set punvar::floorplan::$key]
}
set place [punvar::floorplan::place $design]
foreach key {rows per_row pitch sd gnd_x tune_x array_x array_end rf_x ring_x width rp_y buses rbias_y ring_y height plate mim} {
    set $key [dict get $place $key]
}
set contact $punvar::geometry::contact
foreach {key value} $punvar::floorplan::drawn {
    set $key $value
}

# Magic works on a 0.005 um grid, so every coordinate is rounded to it.
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {type x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $type
}

proc via_array {via x1 y1 x2 y2} {
    rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# metal1 and metal2 stacked, for the buses
proc stacked {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    via_array via1 $x1 $y1 $x2 $y2
}

# metal1 up to metal3 on one spot
proc tower {x1 y1 x2 y2} {
    stacked $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    via_array via2 $x1 $y1 $x2 $y2
}

# Poly resistor lying along x with a contact head at each end. The kit
# counts 0.16 um of the heads into the length, so the body is drawn shorter.
proc resistor {body x y width length} {
    global head_length body_short head_inset_x head_inset_y
    set drawn [expr {$length - $body_short}]
    set right [expr {$x + 2 * $head_length + $drawn}]
    set y2 [expr {$y + $width}]
    foreach {x1 x2} [list $x [expr {$x + $head_length}] [expr {$right - $head_length}] $right] {
        rect xpolycontact $x1 $y $x2 $y2
        rect metal1 [expr {$x1 + $head_inset_x}] [expr {$y + $head_inset_y}] [expr {$x2 - $head_inset_x}] [expr {$y2 - $head_inset_y}]
        rect viali [expr {$x1 + 0.09}] [expr {$y + 0.08}] [expr {$x2 - 0.09}] [expr {$y2 - 0.08}]
    }
    rect $body [expr {$x + $head_length}] $y [expr {$right - $head_length}] $y2
    return [list $x [expr {$x + $head_length}] [expr {$right - $head_length}] $right]
}

# start from an empty cell, never from a copy left by an earlier run
file delete phase_term.mag
load phase_term -silent
snap internal

# a single's bar band: its metal reaches this far past the bar on each
# side, and its via3 column starts this far into the plate and ends this
# far short of the MIM
set band_over $punvar::floorplan::band_over
set via3_inset $punvar::floorplan::via3_inset
set via3_clear 0.1
set plate_left $punvar::floorplan::plate_left
set single_tap $punvar::floorplan::single_tap

# varactor rows
set bars {}
for {set u 0} {$u < $rows} {incr u} {
    lassign [lindex [dict get $place strips] $u] lower bar upper
    set top [expr {$upper + $w}]
    lappend bars $bar

    # each gate runs from a finger of one side across the bar to a finger of the other
    for {set i 0} {$i < $per_row} {incr i} {
        set gx [expr {$array_x + $sd + $i * $pitch}]
        set gx2 [expr {$gx + $l}]
        rect poly $gx [expr {$lower - $endcap}] $gx2 $lower
        rect poly $gx [expr {$lower + $w}] $gx2 $upper
        rect poly $gx $top $gx2 [expr {$top + $endcap}]
        rect $fet_type $gx $lower $gx2 [expr {$lower + $w}]
        rect $fet_type $gx $upper $gx2 $top
    }

    # gate bar and its contacts, on locali to the tune line in the nFET forms
    set bar_net [punvar::floorplan::bar_net $form $u]
    rect poly [expr {$array_x + $sd}] $bar [expr {$array_end - $sd}] [expr {$bar + $bar_height}]
    rect polycont [expr {$array_x + $sd + $bar_inset}] [expr {$bar + $bar_inset}] \
        [expr {$array_end - $sd - $bar_inset}] [expr {$bar + $bar_height - $bar_inset}]
    rect locali [expr {$bar_net eq "tune" ? $tune_x : $array_x + $sd}] [expr {$bar + $bar_inset}] \
        [expr {$array_end - $sd}] [expr {$bar + $bar_height - $bar_inset}]

    # A single's gate current leaves each bar on metal1 to metal3 along
    # it, which meet the bypass plate in a via3 column left of the array,
    # because no via3 may lie under the MIM.
    if {$form eq "single_n"} {
        rect viali [expr {$array_x + $sd + $bar_inset}] [expr {$bar + $bar_inset}] \
            [expr {$array_end - $sd - $bar_inset}] [expr {$bar + $bar_height - $bar_inset}]
        set band_y1 [expr {$bar - $band_over}]
        set band_y2 [expr {$bar + $bar_height + $band_over}]
        set band_x1 [expr {$tune_x + $plate_left + $via3_inset}]
        set band_x2 [expr {$array_end - $sd}]
        tower $band_x1 $band_y1 $band_x2 $band_y2
        via_array via3 $band_x1 $band_y1 [expr {[lindex $mim 0] - $via3_clear + 0.1}] $band_y2
    }

    # A pFET form's gates reach their strap on a metal1 and metal2 band
    # over the bar: rf bars to the rf strap on the right, pair_p's gnd bars
    # to the gnd strap on the left, under the tune strap's metal3.
    if {$pfet} {
        rect viali [expr {$array_x + $sd + $bar_inset}] [expr {$bar + $bar_inset}] \
            [expr {$array_end - $sd - $bar_inset}] [expr {$bar + $bar_height - $bar_inset}]
        set band_y1 [expr {$bar - $band_over}]
        set band_y2 [expr {$bar + $bar_height + $band_over}]
        if {$bar_net eq "rf"} {
            stacked [expr {$array_x + $sd}] $band_y1 [expr {$rf_x + $strap_width}] $band_y2
            tower $rf_x $band_y1 [expr {$rf_x + $strap_width}] $band_y2
        } else {
            stacked $gnd_x $band_y1 [expr {$array_end - $sd}] $band_y2
            tower $gnd_x $band_y1 [expr {$gnd_x + $strap_width}] $band_y2
        }
    }

    # source and drain regions with straps to the bus on the far side
    foreach {yd bus_low bus_high} [list \
            $lower [lindex $buses $u 1] $lower \
            $upper [expr {$upper + $w}] [lindex $buses [expr {$u + 1}] 2]] {
        for {set j 0} {$j <= $per_row} {incr j} {
            set sx [expr {$array_x + $j * $pitch}]
            set cx [expr {$sx + $sd / 2.0}]
            rect $diff_type $sx $yd [expr {$sx + $sd}] [expr {$yd + $w}]
            rect $diff_contact [expr {$cx - $contact / 2}] [expr {$yd + $cut_inset}] \
                [expr {$cx + $contact / 2}] [expr {$yd + $w - $cut_inset}]
            rect locali [expr {$cx - $contact / 2}] [expr {$yd - $overhang}] \
                [expr {$cx + $contact / 2}] [expr {$yd + $w + $overhang}]
            rect viali [expr {$cx - $contact / 2}] [expr {$yd + $cut_inset}] \
                [expr {$cx + $contact / 2}] [expr {$yd + $w - $cut_inset}]
            rect metal1 [expr {$cx - $strap / 2}] [expr {min($yd, $bus_low)}] \
                [expr {$cx + $strap / 2}] [expr {max($yd + $w, $bus_high)}]
        }
    }
}

# Buses carry metal1 and metal2 together. rf buses end on the rf strap,
# gnd buses on the gnd strap and the ring, and the pFET forms' tune buses
# on the tune strap.
foreach bus $buses {
    lassign $bus net y1 y2
    if {$net eq "rf"} {
        stacked $array_x $y1 [expr {$rf_x + $strap_width}] $y2
        tower $rf_x $y1 [expr {$rf_x + $strap_width}] $y2

        # A single has only rf buses, so the tap under each keeps its
        # fingers within the latch-up distance and reaches the ring on the
        # right on locali, under the bus and the rf strap.
        if {$form eq "single_n"} {
            set tap_y1 [expr {($y1 + $y2 - $single_tap) / 2.0}]
            set tap_y2 [expr {$tap_y1 + $single_tap}]
            rect mvpsubdiff $array_x $tap_y1 $array_end $tap_y2
            rect locali $array_x $tap_y1 $ring_x $tap_y2
            rect mvpsubdiffcont [expr {$array_x + 0.165}] [expr {$tap_y1 + 0.165}] \
                [expr {$array_end - 0.165}] [expr {$tap_y2 - 0.165}]
        }
    } else {
        if {$net eq "gnd"} {
            stacked 0 $y1 $array_end $y2
            tower $gnd_x $y1 [expr {$gnd_x + $strap_width}] $y2
        } else {
            # A pFET form's tune buses meet the tune strap's metal3 on the
            # left, and in single_p the bypass plate through a via3 column
            # right of it, because no via3 may lie under the MIM.
            stacked $tune_x $y1 $array_end $y2
            via_array via2 $tune_x $y1 [expr {$tune_x + $tune_width}] $y2
            if {$form eq "single_p"} {
                set column_x1 [expr {$tune_x + $plate_left + $via3_inset}]
                set column_x2 [expr {[lindex $mim 0] - $via3_clear + 0.1}]
                tower $column_x1 $y1 $column_x2 $y2
                via_array via3 $column_x1 $y1 $column_x2 $y2
            }
        }

        # A tap under every gnd bus keeps each finger within the latch-up
        # distance; in the pFET forms an n-tap under every tune bus.
        set tap_y1 [expr {$y1 + $tap_inset}]
        set tap_y2 [expr {$y2 - $tap_inset}]
        rect $tap_type $array_x $tap_y1 $array_end $tap_y2
        rect locali $array_x $tap_y1 $array_end $tap_y2
        rect $tap_contact [expr {$array_x + 0.165}] [expr {$tap_y1 + 0.165}] \
            [expr {$array_end - 0.165}] [expr {$tap_y2 - 0.165}]
        rect viali [expr {$array_x + 0.165}] [expr {$tap_y1 + 0.165}] \
            [expr {$array_end - 0.165}] [expr {$tap_y2 - 0.165}]
    }
}

# Rp from the lowest gnd bus, or in a single the ring below it, to the
# foot of the rf strap
set rp_x [expr {$rf_x + $strap_width - $rp_inset - (2 * $head_length + $rp_l - $body_short)}]
lassign [resistor xhrpoly $rp_x $rp_y $rp_w $rp_l] p0 p1 p2 p3
if {$form eq "pair_n"} {
    rect metal1 [expr {$p0 + $head_inset_x}] [expr {$rp_y + $head_inset_y}] [expr {$p1 - $head_inset_x}] [lindex $buses 0 2]
    # a short Rp ends right of the array, so the lowest bus reaches over to it
    if {$p1 - $head_inset_x > $array_end} {
        rect metal1 $array_end [lindex $buses 0 1] [expr {$p1 - $head_inset_x}] [lindex $buses 0 2]
    }
} else {
    rect metal1 [expr {$p0 + $head_inset_x}] 0 [expr {$p1 - $head_inset_x}] [expr {$rp_y + $rp_w - $head_inset_y}]
}
tower [expr {$p2 + $head_inset_x}] [expr {$rp_y + $head_inset_y}] [expr {$p3 - $head_inset_x}] [expr {$rp_y + $rp_w - $head_inset_y}]
rect metal3 $rf_x [expr {$rp_y + 0.05}] [expr {$rf_x + $strap_width}] [lindex $buses 1 1]

# bias resistor from the tune strap to ctl
set rbias_x $tune_x
lassign [resistor xpolyres $rbias_x $rbias_y $rbias_w $rbias_l] b0 b1 b2 b3
if {$pfet} {
    # the tune strap on metal3 from the lowest bus up to the resistor's head
    rect metal3 $tune_x [lindex $buses 0 1] [expr {$tune_x + $tune_width}] [expr {$rbias_y + $rbias_w - $head_inset_y}]
    set head_x1 [expr {$b0 + $head_inset_x}]
    set head_x2 [expr {$b1 - $head_inset_x}]
    set head_y1 [expr {$rbias_y + $head_inset_y}]
    set head_y2 [expr {$rbias_y + $rbias_w - $head_inset_y}]
    rect metal2 $head_x1 $head_y1 $head_x2 $head_y2
    via_array via1 $head_x1 $head_y1 $head_x2 $head_y2
    rect metal3 $head_x1 $head_y1 $head_x2 $head_y2
    via_array via2 $head_x1 $head_y1 $head_x2 $head_y2
} else {
    rect locali $tune_x [expr {[lindex $bars 0] + 0.08}] [expr {$tune_x + $tune_width}] [expr {$rbias_y + $rbias_w}]
}
set ctl_x1 [expr {$b2 + 0.5}]
set ctl_x2 [expr {$b3 - 0.5}]
via_array via1 $ctl_x1 [expr {$rbias_y + 0.05}] $ctl_x2 [expr {$rbias_y + $rbias_w - 0.05}]
rect metal2 $ctl_x1 [expr {$rbias_y + 0.05}] $ctl_x2 $height

# straps up to the pins on the top edge; a pFET form's rf strap meets its
# bars' bands from Rp up
if {$pfet} {
    rect metal3 $rf_x [expr {$rp_y + 0.05}] [expr {$rf_x + $strap_width}] $height
} else {
    rect metal3 $rf_x [lindex $buses 1 1] [expr {$rf_x + $strap_width}] $height
}
if {$form eq "pair_n"} {
    rect metal3 $gnd_x [lindex $buses 0 1] [expr {$gnd_x + $strap_width}] $height
} else {
    # a single has no gnd bus, so its gnd strap starts on the ring
    rect metal3 $gnd_x 0 [expr {$gnd_x + $strap_width}] $height
    tower $gnd_x 0 [expr {$gnd_x + $strap_width}] $ring_width
}

# A single's bypass: the metal4 plate on tune, capm2 over it, and the top
# plate's metal5 over to a metal4 pad on the gnd strap
if {[string match single_* $form]} {
    lassign $plate x1 y1 x2 y2
    rect metal4 $x1 $y1 $x2 $y2
    lassign $mim m1 n1 m2 n2
    rect mimcap2 $m1 $n1 $m2 $n2
    rect mimcap2contact [expr {$m1 + 0.3}] [expr {$n1 + 0.3}] [expr {$m2 - 0.3}] [expr {$n2 - 0.3}]
    rect metal5 $gnd_x $n1 $m2 $n2
    rect metal4 $gnd_x $n1 [expr {$gnd_x + $strap_width}] $n2
    via_array via3 $gnd_x $n1 [expr {$gnd_x + $strap_width}] $n2
    rect via4 [expr {$gnd_x + 0.3}] [expr {$n1 + 0.3}] [expr {$gnd_x + $strap_width - 0.3}] [expr {$n2 - 0.3}]
}

# p-tap guard ring on gnd
set sides [list 0 0 $width $ring_width \
    0 $ring_y $width $height \
    0 0 $ring_width $height \
    $ring_x 0 $width $height]
foreach {x1 y1 x2 y2} $sides {
    rect mvpsubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} $sides {
    set xa [expr {$x1 + 0.165}]
    set ya [expr {$y1 + 0.165}]
    set xb [expr {$x2 - 0.165}]
    set yb [expr {$y2 - 0.165}]
    rect mvpsubdiffcont $xa $ya $xb $yb
    rect viali $xa $ya $xb $yb
}
rect pwell -0.18 -0.18 [expr {$width + 0.18}] [expr {$height + 0.18}]

# the pFET forms' n-well on tune around the array and its taps
if {$pfet} {
    set well_x $punvar::floorplan::well_x
    set well_y $punvar::floorplan::well_y
    rect nwell [expr {$array_x - $well_x}] [expr {[lindex $buses 0 1] - $well_y}] \
        [expr {$array_end + $well_x}] [expr {[lindex $buses end 2] + $well_y}]
}

# pins
proc pin {name layer x1 y1 x2 y2 index use class} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
    port use $use
    port class $class
}
set pin_y [expr {$height - $pin_height}]
pin rf metal3 $rf_x $pin_y [expr {$rf_x + $strap_width}] $height 1 signal inout
pin ctl metal2 $ctl_x1 $pin_y $ctl_x2 $height 2 signal input
pin gnd metal3 $gnd_x $pin_y [expr {$gnd_x + $strap_width}] $height 3 ground inout
if {$pfet} {
    set tune_y [lindex $buses 0 1]
    box [grid $tune_x]um [grid $tune_y]um [grid [expr {$tune_x + $tune_width}]]um [grid [expr {$tune_y + 0.5}]]um
    label tune c metal3
} else {
    set tune_y [expr {[lindex $bars 0] + 0.08}]
    box [grid $tune_x]um [grid $tune_y]um [grid [expr {$tune_x + $tune_width}]]um [grid [expr {$tune_y + 0.17}]]um
    label tune c locali
}

select top cell
gds write $gds_path
if {![info exists lef_path]} {
    set lef_path [file join $root build/lef/phase_term.lef]
}
file mkdir [file dirname $lef_path]
lef write $lef_path

# mark the abstract as generated
set channel [open $lef_path r]
set abstract [read $channel]
close $channel
set channel [open $lef_path w]
puts -nonewline $channel "# Generated by Magic lef write from layout/phase_term.tcl\n$abstract"
close $channel
quit -noprompt
