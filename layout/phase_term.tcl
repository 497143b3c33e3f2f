set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib/punvar/design.tcl]
source [file join $root lib/punvar/geometry.tcl]
set design [punvar::design::load [file join $root design/phase_term.tcl]]

foreach key {w l fingers rows rp_w rp_l rbias_w rbias_l} {
    set $key [dict get $design $key]
}
if {[dict get $design form] ne "pair_n"} {
    error "layout/phase_term.tcl draws pair_n only, not [dict get $design form]"
}
set per_row [expr {$fingers / $rows}]
set pitch [punvar::geometry::pitch $l]
set sd $punvar::geometry::sd_length
set contact $punvar::geometry::contact

# vertical budget of one row pair
set bus_height 1.5
set bus_gap 0.25
set bar_gap 0.3
set bar_height 0.33
set endcap 0.15
set unit_height [expr {2 * $bus_gap + 2 * $w + 2 * $bar_gap + $bar_height}]

# widths and clearances
set ring_width 0.5
set ring_clear 0.7
set strap_width 5.0
set tune_width 0.5
set head_length 2.16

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
    global head_length
    set drawn [expr {$length - 0.16}]
    set right [expr {$x + 2 * $head_length + $drawn}]
    set y2 [expr {$y + $width}]
    foreach {x1 x2} [list $x [expr {$x + $head_length}] [expr {$right - $head_length}] $right] {
        rect xpolycontact $x1 $y $x2 $y2
        rect metal1 [expr {$x1 + 0.025}] [expr {$y + 0.05}] [expr {$x2 - 0.025}] [expr {$y2 - 0.05}]
        rect viali [expr {$x1 + 0.09}] [expr {$y + 0.08}] [expr {$x2 - 0.09}] [expr {$y2 - 0.08}]
    }
    rect $body [expr {$x + $head_length}] $y [expr {$right - $head_length}] $y2
    return [list $x [expr {$x + $head_length}] [expr {$right - $head_length}] $right]
}

# start from an empty cell, never from a copy left by an earlier run
file delete phase_term.mag
load phase_term -silent
snap internal

# x positions, left to right: ring, gnd strap, tune strap, array, rf strap, ring
set gnd_x [expr {$ring_width + 0.5}]
set tune_x [expr {$gnd_x + $strap_width + 0.5}]
set array_x [expr {$tune_x + $tune_width + 1.5}]
set array_end [expr {$array_x + $per_row * $pitch + $sd}]
set rf_x [expr {$array_end + 1.0}]
set ring_x [expr {$rf_x + $strap_width + $ring_clear}]
set width [expr {$ring_x + $ring_width}]

# Rp lies under the lowest bus, so the buses start above it
set rp_y [expr {$ring_width + $ring_clear}]
set bus_y0 [expr {$rp_y + $rp_w + 1.0}]
set buses {}
for {set k 0} {$k <= $rows} {incr k} {
    set y [expr {$bus_y0 + $k * ($bus_height + $unit_height)}]
    lappend buses [list [expr {$k % 2 == 0 ? "gnd" : "rf"}] $y [expr {$y + $bus_height}]]
}

# the bias resistor lies over the highest bus
set rbias_y [expr {[lindex $buses end 2] + 1.0}]
set ring_y [expr {$rbias_y + $rbias_w + $ring_clear}]
set height [expr {$ring_y + $ring_width}]

# varactor rows
set bars {}
for {set u 0} {$u < $rows} {incr u} {
    set lower [expr {[lindex $buses $u 2] + $bus_gap}]
    set bar [expr {$lower + $w + $bar_gap}]
    set upper [expr {$bar + $bar_height + $bar_gap}]
    set top [expr {$upper + $w}]
    lappend bars $bar

    # each gate runs from a finger of one side across the bar to a finger of the other
    for {set i 0} {$i < $per_row} {incr i} {
        set gx [expr {$array_x + $sd + $i * $pitch}]
        set gx2 [expr {$gx + $l}]
        rect poly $gx [expr {$lower - $endcap}] $gx2 $lower
        rect poly $gx [expr {$lower + $w}] $gx2 $upper
        rect poly $gx $top $gx2 [expr {$top + $endcap}]
        rect mvnfet $gx $lower $gx2 [expr {$lower + $w}]
        rect mvnfet $gx $upper $gx2 $top
    }

    # gate bar and its contacts to the tune line
    rect poly [expr {$array_x + $sd}] $bar [expr {$array_end - $sd}] [expr {$bar + $bar_height}]
    rect polycont [expr {$array_x + $sd + 0.08}] [expr {$bar + 0.08}] \
        [expr {$array_end - $sd - 0.08}] [expr {$bar + $bar_height - 0.08}]
    rect locali $tune_x [expr {$bar + 0.08}] [expr {$array_end - $sd}] \
        [expr {$bar + $bar_height - 0.08}]

    # source and drain regions with straps to the bus on the far side
    foreach {yd bus_low bus_high} [list \
            $lower [lindex $buses $u 1] $lower \
            $upper [expr {$upper + $w}] [lindex $buses [expr {$u + 1}] 2]] {
        for {set j 0} {$j <= $per_row} {incr j} {
            set sx [expr {$array_x + $j * $pitch}]
            set cx [expr {$sx + $sd / 2.0}]
            rect mvndiff $sx $yd [expr {$sx + $sd}] [expr {$yd + $w}]
            rect mvndc [expr {$cx - $contact / 2}] [expr {$yd + 0.06}] \
                [expr {$cx + $contact / 2}] [expr {$yd + $w - 0.06}]
            rect locali [expr {$cx - $contact / 2}] [expr {$yd - 0.02}] \
                [expr {$cx + $contact / 2}] [expr {$yd + $w + 0.02}]
            rect viali [expr {$cx - $contact / 2}] [expr {$yd + 0.06}] \
                [expr {$cx + $contact / 2}] [expr {$yd + $w - 0.06}]
            rect metal1 [expr {$cx - 0.115}] [expr {min($yd, $bus_low)}] \
                [expr {$cx + 0.115}] [expr {max($yd + $w, $bus_high)}]
        }
    }
}

# Buses carry metal1 and metal2 together. rf buses end on the rf strap,
# gnd buses on the gnd strap and the ring.
foreach bus $buses {
    lassign $bus net y1 y2
    if {$net eq "rf"} {
        stacked $array_x $y1 [expr {$rf_x + $strap_width}] $y2
        tower $rf_x $y1 [expr {$rf_x + $strap_width}] $y2
    } else {
        stacked 0 $y1 $array_end $y2
        tower $gnd_x $y1 [expr {$gnd_x + $strap_width}] $y2

        # a tap under every gnd bus keeps each finger within the latch-up distance
        set tap_y1 [expr {$y1 + 0.2}]
        set tap_y2 [expr {$y2 - 0.2}]
        rect mvpsubdiff $array_x $tap_y1 $array_end $tap_y2
        rect locali $array_x $tap_y1 $array_end $tap_y2
        rect mvpsubdiffcont [expr {$array_x + 0.165}] [expr {$tap_y1 + 0.165}] \
            [expr {$array_end - 0.165}] [expr {$tap_y2 - 0.165}]
        rect viali [expr {$array_x + 0.165}] [expr {$tap_y1 + 0.165}] \
            [expr {$array_end - 0.165}] [expr {$tap_y2 - 0.165}]
    }
}

# Rp from the lowest gnd bus to the foot of the rf strap
set rp_x [expr {$rf_x + $strap_width - 0.5 - (2 * $head_length + $rp_l - 0.16)}]
lassign [resistor xhrpoly $rp_x $rp_y $rp_w $rp_l] p0 p1 p2 p3
rect metal1 [expr {$p0 + 0.025}] [expr {$rp_y + 0.05}] [expr {$p1 - 0.025}] [lindex $buses 0 2]
tower [expr {$p2 + 0.025}] [expr {$rp_y + 0.05}] [expr {$p3 - 0.025}] [expr {$rp_y + $rp_w - 0.05}]
rect metal3 $rf_x [expr {$rp_y + 0.05}] [expr {$rf_x + $strap_width}] [lindex $buses 1 1]

# bias resistor from the tune strap to ctl
set rbias_x $tune_x
lassign [resistor xpolyres $rbias_x $rbias_y $rbias_w $rbias_l] b0 b1 b2 b3
rect locali $tune_x [expr {[lindex $bars 0] + 0.08}] [expr {$tune_x + $tune_width}] [expr {$rbias_y + $rbias_w}]
set ctl_x1 [expr {$b2 + 0.5}]
set ctl_x2 [expr {$b3 - 0.5}]
via_array via1 $ctl_x1 [expr {$rbias_y + 0.05}] $ctl_x2 [expr {$rbias_y + $rbias_w - 0.05}]
rect metal2 $ctl_x1 [expr {$rbias_y + 0.05}] $ctl_x2 $height

# straps up to the pins on the top edge
rect metal3 $rf_x [lindex $buses 1 1] [expr {$rf_x + $strap_width}] $height
rect metal3 $gnd_x [lindex $buses 0 1] [expr {$gnd_x + $strap_width}] $height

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

# pins
proc pin {name layer x1 y1 x2 y2 index use class} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
    port use $use
    port class $class
}
set pin_y [expr {$height - 0.5}]
pin rf metal3 $rf_x $pin_y [expr {$rf_x + $strap_width}] $height 1 signal inout
pin ctl metal2 $ctl_x1 $pin_y $ctl_x2 $height 2 signal input
pin gnd metal3 $gnd_x $pin_y [expr {$gnd_x + $strap_width}] $height 3 ground inout
set tune_y [expr {[lindex $bars 0] + 0.08}]
box [grid $tune_x]um [grid $tune_y]um [grid [expr {$tune_x + $tune_width}]]um [grid [expr {$tune_y + 0.17}]]um
label tune c locali

select top cell
gds write [file join $root build/gds/phase_term.gds]
file mkdir [file join $root build/lef]
set lef_path [file join $root build/lef/phase_term.lef]
lef write $lef_path

# mark the abstract as generated
set channel [open $lef_path r]
set abstract [read $channel]
close $channel
set channel [open $lef_path w]
puts -nonewline $channel "# Generated by Magic lef write from layout/phase_term.tcl\n$abstract"
close $channel
quit -noprompt
