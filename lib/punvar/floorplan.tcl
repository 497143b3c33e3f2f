namespace eval punvar::floorplan {
    # vertical budget of one row pair
    variable bus_height 1.5
    variable bus_gap 0.25
    variable bar_gap 0.3
    variable bar_height 0.33
    variable endcap 0.15

    # widths and clearances
    variable ring_width 0.5
    variable ring_clear 0.7
    variable strap_width 5.0
    variable tune_width 0.5
    variable head_length 2.16
    variable pin_height 0.5
    # Magic writes the thick-oxide marker this far past the guard ring,
    # and the marker sets the bounding box of the GDS
    variable marker_margin 0.185
    # A single's bypass MIM lies over its array on metal4 (the bottom plate,
    # on tune) from just right of the tune strap to this short of the rf
    # strap, so that it never covers the rf strap's metal3. Its capm2 lies
    # this far inside the plate (cap2m.3) and starts this far left of the
    # array, right of the via3 column that joins the bars' metal to the
    # plate, because no via3 may lie under capm2 (cap2m.8). It is at least
    # this wide.
    variable plate_clear 1.0
    variable plate_surround 0.14
    variable plate_left 0.6
    variable mim_left 0.1
    # A single's tap under each rf bus is this tall, as narrow as its
    # contacts allow, because its locali couples to the bus above it.
    variable single_tap 0.5
    # the metal band over a single_n bar reaches this far past it
    variable band_over 0.12
    # a single's via3 column starts this far inside the plate
    variable via3_inset 0.2
    variable mim_least 2.0
    # a pFET form's n-well reaches this far past its array's sides and past
    # its outer buses (cf. the kit's 0.33 um enclosure of a 5 V tap or
    # diffusion)
    variable well_x 0.6
    variable well_y 0.6

    # offsets inside the cells of the array: the metal1 strap's width, the
    # locali overhang past a diffusion, the inset of its contacts, the
    # inset of the bar's contact, the tap's inset in its bus, a resistor
    # head's metal1 inset, the part of the heads the kit counts into a
    # resistor's length, and Rp's clearance from the rf strap's edge
    variable drawn {
        strap 0.23 overhang 0.02 cut_inset 0.06 bar_inset 0.08 tap_inset 0.2
        head_inset_x 0.025 head_inset_y 0.05 body_short 0.16 rp_inset 0.5
    }

    namespace export place area
}

# Rows of two strips that face one gate bar: the pairs have one strip of
# each side in a row, the singles two strips of their one device, so a
# single's rows are half its strips.
proc punvar::floorplan::bar_rows {design} {
    set rows [dict get $design rows]
    set form [dict get $design form]
    if {$form eq "pair_p"} {
        # pair_p gives each bar row both strips of one side, alternately
        # side A (gates at rf) and side B (gates at gnd)
        if {$rows % 2 != 0} {
            error "pair_p faces its sides' gate bars in alternate rows, so its rows ($rows) must be even"
        }
        return $rows
    }
    if {![string match single_* $form]} {
        return $rows
    }
    if {$rows % 2 != 0} {
        error "a single's strips ($rows) face its gate bars in twos, so they must be even"
    }
    return [expr {$rows / 2}]
}

# The nets of the buses: pair_n's alternate gnd and rf from the bottom;
# the other forms' all carry the diffusion's net, rf for single_n and tune
# for the pFET forms.
proc punvar::floorplan::bus_net {form k} {
    switch -- $form {
        single_n {return rf}
        single_p - pair_p {return tune}
    }
    return [expr {$k % 2 == 0 ? "gnd" : "rf"}]
}

# The net of the gate bar of row u: tune in the nFET forms, rf in
# single_p, and in pair_p rf and gnd alternately from the bottom.
proc punvar::floorplan::bar_net {form u} {
    switch -- $form {
        pair_n - single_n {return tune}
        single_p {return rf}
        pair_p {return [expr {$u % 2 == 0 ? "rf" : "gnd"}]}
    }
    error "the floorplan has no form $form"
}

# The coordinates of an array, in um, as the layout script draws it. x runs
# left to right over ring, gnd strap, tune strap, array, rf strap and ring;
# y runs up over Rp, the buses and rows, and the bias resistor. Row u lies
# between bus u and bus u + 1. A single's bypass plate covers its array
# and, where it needs more room, raises the bias resistor and the ring.
proc punvar::floorplan::place {design} {
    variable bus_height
    variable bus_gap
    variable bar_gap
    variable bar_height
    variable ring_width
    variable ring_clear
    variable strap_width
    variable tune_width

    variable plate_clear
    variable plate_surround
    foreach key {form w l fingers rows rp_w rbias_w} {
        set $key [dict get $design $key]
    }
    if {$rows < 1 || $fingers % $rows != 0} {
        error "fingers ($fingers) must divide evenly into $rows rows"
    }
    set per_row [expr {$fingers / $rows}]
    set rows [bar_rows $design]
    set pitch [punvar::geometry::pitch $l]
    set sd $punvar::geometry::sd_length
    set unit_height [expr {2 * $bus_gap + 2 * $w + 2 * $bar_gap + $bar_height}]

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
        lappend buses [list [bus_net $form $k] $y [expr {$y + $bus_height}]]
    }

    # the bypass plate from the lowest bus up, as tall as its MIM needs
    set top [lindex $buses end 2]
    set plate {}
    set mim {}
    if {[string match single_* $form]} {
        variable plate_left
        variable mim_left
        set plate_x2 [expr {$rf_x - $plate_clear}]
        set plate_y2 [expr {$bus_y0 + [dict get $design mim_l] + 2 * $plate_surround}]
        set plate [list [expr {$tune_x + $plate_left}] $bus_y0 $plate_x2 $plate_y2]
        set mim_x1 [expr {$array_x - $mim_left}]
        set mim_x2 [expr {$plate_x2 - $plate_surround}]
        if {[dict exists $design mim_w]} {
            if {$mim_x1 + [dict get $design mim_w] > $mim_x2 + 1e-6} {
                error "a MIM [dict get $design mim_w] um wide does not fit the plate over this array"
            }
            set mim_x2 [expr {$mim_x1 + [dict get $design mim_w]}]
        }
        set mim [list $mim_x1 [expr {$bus_y0 + $plate_surround}] $mim_x2 [expr {$plate_y2 - $plate_surround}]]
        set top [expr {max($top, $plate_y2)}]
    }

    # the bias resistor lies over the highest bus or the plate
    set rbias_y [expr {$top + 1.0}]
    set ring_y [expr {$rbias_y + $rbias_w + $ring_clear}]
    set height [expr {$ring_y + $ring_width}]

    # each row: its lower strip, gate bar and upper strip
    set strips {}
    for {set u 0} {$u < $rows} {incr u} {
        set lower [expr {[lindex $buses $u 2] + $bus_gap}]
        set bar [expr {$lower + $w + $bar_gap}]
        set upper [expr {$bar + $bar_height + $bar_gap}]
        lappend strips [list $lower $bar $upper]
    }

    return [dict create rows $rows per_row $per_row pitch $pitch sd $sd unit_height $unit_height \
        gnd_x $gnd_x tune_x $tune_x array_x $array_x array_end $array_end rf_x $rf_x \
        ring_x $ring_x width $width rp_y $rp_y bus_y0 $bus_y0 buses $buses \
        rbias_y $rbias_y ring_y $ring_y height $height strips $strips plate $plate mim $mim]
}

# the width of a single's capm2 over an array, which its plate sets, in um
proc punvar::floorplan::mim_width {design} {
    lassign [dict get [place [dict remove [dict merge $design {mim_l 0}] mim_w]] mim] x1 - x2
    return [expr {floor(($x2 - $x1) * 100.0 + 1e-6) / 100.0}]
}

# the bounding box of the GDS, in um2
proc punvar::floorplan::area {design} {
    variable marker_margin
    set place [place $design]
    return [expr {([dict get $place width] + 2 * $marker_margin) * ([dict get $place height] + 2 * $marker_margin)}]
}

namespace eval punvar::floorplan {
    # Sheet and contact resistances in ohm, from the kit's Magic technology
    # file (sky130A.tech, extract section, style ngspice, resist and contact
    # lines of the typical corner); contacts are per cut.
    variable sheet {metal1 0.125 metal2 0.125 metal3 0.047 mvndiff 114.0 mvpdiff 191.0 poly 48.2 nwell 950.0}
    variable cut_ohm {licon 185.0 licon_p 585.0 mcon 9.3 polycont 152.0 via 4.5 via2 3.41 via3 3.41}
    # cut size, spacing and border in um, from the same file's cifoutput
    # section (squares-grid of CONT and MCON)
    variable cut_rule {licon {0.17 0.17 0.0} mcon {0.17 0.19 0.0}}

    namespace export wiring cuts
}

# contact cuts that Magic places along a contact of the given length
proc punvar::floorplan::cuts {kind length} {
    variable cut_rule
    lassign [dict get $cut_rule $kind] size spacing border
    set count [expr {int(floor(($length - 2 * $border + $spacing) / ($size + $spacing) + 1e-9))}]
    return [expr {max($count, 1)}]
}

# The resistance between one source or drain region and its bus: the
# contacts in series with the metal1 strap over the gap and half the
# diffusion's length. A p diffusion's contacts (licon_p) are the kit's
# mvpdc value.
proc punvar::floorplan::region_ohm {w {licon licon}} {
    variable sheet
    variable cut_ohm
    variable drawn
    variable bus_gap
    set strap_m1 [dict get $drawn strap]
    set length [expr {$w - 2 * [dict get $drawn cut_inset]}]
    set contacts [expr {[dict get $cut_ohm $licon] / [cuts licon $length] \
        + [dict get $cut_ohm mcon] / [cuts mcon $length]}]
    set strap [expr {[dict get $sheet metal1] * ($bus_gap + $w / 2.0) / $strap_m1}]
    return [expr {$contacts + $strap}]
}

# A source or drain region's resistance to its bus (region_ohm) and the
# diffusion of half a finger's length, with the pFET forms' p-diffusion
# contact and sheet values
proc punvar::floorplan::region_terms {design sd} {
    variable sheet
    set w [dict get $design w]
    if {[string match *_p [dict get $design form]]} {
        return [list [region_ohm $w licon_p] [expr {[dict get $sheet mvpdiff] * $sd / 2.0 / $w}]]
    }
    return [list [region_ohm $w] [expr {[dict get $sheet mvndiff] * $sd / 2.0 / $w}]]
}

# Power of one side's wiring (rf or gnd) with every finger of that side
# carrying 1/fingers of a unit current, which is the side's effective
# resistance. Equal finger currents hold because the wiring is a few ohms
# against kilohms of varactor. The path follows the rc extraction, which
# takes each contact array as one contact at its middle: the strap's
# metal3 down to the via2 array at the strap, the bus's metal2 from there
# to the middle of its via1 array, and the bus's metal1 from that point
# out to the regions on both sides, then each region's contacts and each
# finger's diffusion.
proc punvar::floorplan::side_ohm {design place side} {
    variable sheet
    variable strap_width
    variable pin_height
    variable bus_height
    set w [dict get $design w]
    set fingers [dict get $design fingers]
    set rows [dict get $place rows]
    set per_row [dict get $place per_row]
    set pitch [dict get $place pitch]
    set sd [dict get $place sd]
    set array_x [dict get $place array_x]
    set buses [dict get $place buses]
    set finger [expr {1.0 / $fingers}]

    # the bus runs from bus_x1 to bus_x2, its via2 array on the strap;
    # single_p's tune buses meet the bypass plate through the via3 column
    # at their left end, and the plate is taken as a node
    set strap_um [expr {[dict get $sheet metal3] / $strap_width}]
    if {$side eq "rf"} {
        set strap_x [dict get $place rf_x]
        set bus_x1 $array_x
        set bus_x2 [expr {$strap_x + $strap_width}]
        set tower [expr {$strap_x + $strap_width / 2.0}]
    } elseif {$side eq "tune"} {
        # the via3 column as the layout script draws it, from via3_inset
        # inside the plate to the MIM's left edge
        variable plate_left
        variable via3_inset
        variable mim_left
        set bus_x1 [dict get $place tune_x]
        set bus_x2 [dict get $place array_end]
        set tower [expr {($bus_x1 + $plate_left + $via3_inset + $array_x - $mim_left) / 2.0}]
        set strap_um 0.0
    } else {
        set strap_x [dict get $place gnd_x]
        set bus_x1 0.0
        set bus_x2 [dict get $place array_end]
        set tower [expr {$strap_x + $strap_width / 2.0}]
    }
    set middle [expr {($bus_x1 + $bus_x2) / 2.0}]
    set pin [expr {[dict get $place height] - $pin_height / 2.0}]
    set m1_um [expr {[dict get $sheet metal1] / $bus_height}]
    set m2_um [expr {[dict get $sheet metal2] / $bus_height}]
    lassign [region_terms $design $sd] region diffusion

    # the side's buses, top first, with the strips each one feeds
    set served {}
    for {set k $rows} {$k >= 0} {incr k -1} {
        if {[lindex $buses $k 0] ne $side} {
            continue
        }
        set strips [expr {($k > 0) + ($k < $rows)}]
        lappend served [list $k $strips]
    }

    # the regions of a strip left and right of the middle, nearest first;
    # end regions feed half a finger
    set left {}
    set right {}
    for {set j 0} {$j <= $per_row} {incr j} {
        set x [expr {$array_x + $j * $pitch + $sd / 2.0}]
        set drawn [expr {($j == 0 || $j == $per_row ? 0.5 : 1.0) * $finger}]
        if {$x < $middle} {
            set left [linsert $left 0 [list $x $drawn]]
        } else {
            lappend right [list $x $drawn]
        }
    }

    # The extraction ties the finger bodies to the highest gnd bus, so
    # their current shares the strap above it and that bus's metal2 with
    # the drain and source current; shared sums those resistances, each
    # weighted by its drain and source current.
    set power 0.0
    set shared 0.0
    set above $pin
    set remaining 1.0
    set first 1
    foreach entry $served {
        lassign $entry k strips
        lassign [lindex $buses $k] - y1 y2
        set centre [expr {($y1 + $y2) / 2.0}]
        set power [expr {$power + $strap_um * abs($above - $centre) * $remaining ** 2}]
        set share [expr {$strips * $per_row * $finger}]
        if {$first} {
            set shared [expr {$strap_um * abs($above - $centre) * $remaining \
                + $m2_um * abs($tower - $middle) * $share}]
            set first 0
        }
        set remaining [expr {$remaining - $share}]
        set above $centre

        set power [expr {$power + $m2_um * abs($tower - $middle) * $share ** 2}]
        foreach half [list $left $right] {
            set current 0.0
            foreach item $half {
                set current [expr {$current + $strips * [lindex $item 1]}]
            }
            set x $middle
            foreach item $half {
                lassign $item region_x drawn
                set power [expr {$power + $m1_um * abs($x - $region_x) * $current ** 2}]
                set power [expr {$power + $strips * $region * $drawn ** 2}]
                set current [expr {$current - $strips * $drawn}]
                set x $region_x
            }
        }
    }
    set power [expr {$power + $fingers * $diffusion / 2.0 * $finger ** 2}]
    return [list $power $shared]
}

# The wiring of a pair array seen by one pair, in ohm: each side's
# effective resistance times the pair count, the part of the gnd side that
# the body current shares, and the gate poly between the two fingers. Magic gives each gate one node at its middle, so each finger
# counts w/2 over l squares of poly to the bar.
proc punvar::floorplan::wiring {design} {
    variable sheet
    set place [place $design]
    set fingers [dict get $design fingers]
    if {[string match single_* [dict get $design form]]} {
        return [single_wiring $design $place]
    }
    if {[dict get $design form] eq "pair_p"} {
        return [pair_p_wiring $design $place]
    }
    set wiring [dict create]
    lassign [side_ohm $design $place rf] power
    dict set wiring rf [expr {$fingers * $power}]
    lassign [side_ohm $design $place gnd] power shared
    dict set wiring gnd [expr {$fingers * $power}]
    dict set wiring shared [expr {$fingers * $shared}]
    set w [dict get $design w]
    set l [dict get $design l]
    dict set wiring gate [expr {2.0 * [dict get $sheet poly] * $w / 2.0 / $l}]
    return $wiring
}

# The contacts of a single's gate bar over one pitch, which two facing
# fingers share: poly contacts and mcon cuts along the bar
proc punvar::floorplan::bar_section_ohm {pitch} {
    variable cut_ohm
    return [expr {[dict get $cut_ohm polycont] / [cuts licon $pitch] + [dict get $cut_ohm mcon] / [cuts mcon $pitch]}]
}

# The power of a pFET form's gate bands of one net with a unit current
# shared evenly by its bars: each bar's fingers feed its band of metal1
# and metal2 evenly along the array, the band runs on to the tower on its
# strap (rf on the right, gnd on the left), and the strap's metal3 takes
# the current up to the pin.
proc punvar::floorplan::bands_power {design place net} {
    variable sheet
    variable bar_height
    variable band_over
    variable strap_width
    variable pin_height
    set form [dict get $design form]
    set bars {}
    for {set u [expr {[dict get $place rows] - 1}]} {$u >= 0} {incr u -1} {
        if {[bar_net $form $u] eq $net} {
            lappend bars $u
        }
    }
    if {[llength $bars] == 0} {
        error "$form has no gate bar on $net"
    }
    set band_sheet [expr {1.0 / (1.0 / [dict get $sheet metal1] + 1.0 / [dict get $sheet metal2])}]
    set band_height [expr {$bar_height + 2 * $band_over}]
    set sd [dict get $place sd]
    set array_x1 [expr {[dict get $place array_x] + $sd}]
    set array_x2 [expr {[dict get $place array_end] - $sd}]
    if {$net eq "rf"} {
        set tower [expr {[dict get $place rf_x] + $strap_width / 2.0}]
        set feed [expr {$tower - $array_x2}]
    } else {
        set tower [expr {[dict get $place gnd_x] + $strap_width / 2.0}]
        set feed [expr {$array_x1 - $tower}]
    }
    set along [expr {$band_sheet * ($array_x2 - $array_x1) / $band_height / 3.0}]
    set feed [expr {$band_sheet * $feed / $band_height}]
    set strap_um [expr {[dict get $sheet metal3] / $strap_width}]
    set share [expr {1.0 / [llength $bars]}]
    set above [expr {[dict get $place height] - $pin_height / 2.0}]
    set remaining 1.0
    set power 0.0
    foreach u $bars {
        set centre [expr {[lindex [dict get $place strips] $u 1] + $bar_height / 2.0}]
        set power [expr {$power + $strap_um * abs($above - $centre) * $remaining ** 2 \
            + ($along + $feed) * $share ** 2}]
        set remaining [expr {$remaining - $share}]
        set above $centre
    }
    return $power
}

# The n-well under a pFET finger, in ohm: its body current, spread evenly
# over its channel, crosses the well beneath the finger's pitch to the
# n-tap under the nearer bus, from the bus_gap and the tap's inset up to w
# beyond, so a third of the channel's width counts.
proc punvar::floorplan::well_ohm {design} {
    variable sheet
    variable bus_gap
    variable drawn
    set w [dict get $design w]
    set pitch [punvar::geometry::pitch [dict get $design l]]
    return [expr {[dict get $sheet nwell] * ($bus_gap + [dict get $drawn tap_inset] + $w / 3.0) / $pitch}]
}

# The wiring of pair_p per finger, in ohm. Each side's current runs from
# its gate bands and bar contacts through the gates (the gate term, as in
# pair_n) into its source and drain regions and their tune bus, where it
# meets the other side's strip across the bus. The outer buses hold one
# strip each, of side A at the bottom and side B at the top, so a strip's
# share of the current climbs the tune strap between them; the buses'
# run to the strap is not modelled.
proc punvar::floorplan::pair_p_wiring {design place} {
    variable sheet
    variable tune_width
    set fingers [dict get $design fingers]
    set w [dict get $design w]
    set l [dict get $design l]
    set rows [dict get $place rows]
    set buses [dict get $place buses]
    lassign [region_terms $design [dict get $place sd]] region diffusion
    set region [expr {$region + $diffusion / 2.0}]
    set climb [expr {[dict get $sheet metal3] * ([lindex $buses end 1] - [lindex $buses 0 1]) / $tune_width}]
    set contacts [expr {2.0 * [bar_section_ohm [dict get $place pitch]]}]
    set wiring [dict create gate [expr {2.0 * [dict get $sheet poly] * $w / 2.0 / $l}] shared 0.0]
    dict set wiring rf [expr {$fingers * [bands_power $design $place rf] + $contacts + $region \
        + $fingers * $climb / $rows ** 2}]
    dict set wiring gnd [expr {$fingers * [bands_power $design $place gnd] + $contacts + $region}]
    return $wiring
}

# The wiring of a single per finger, in ohm. single_n brings rf out on its
# buses, as the rf side of a pair, and takes each finger's gate current
# through half its poly and the bar's contacts to the band of metal1 to
# metal3 over the bar, along which it runs, fed evenly, to the via3 column
# at the bar's left end under the plate. single_p takes rf in
# through the same gate path and its gate bands to the rf strap
# (bands_power), and returns its tune current on the buses to the via3
# column under the plate at their left end. The bypass return from the
# top plate to the gnd strap is not modelled.
proc punvar::floorplan::single_wiring {design place} {
    variable sheet
    variable bar_height
    variable band_over
    variable plate_left
    set form [dict get $design form]
    set fingers [dict get $design fingers]
    set w [dict get $design w]
    set l [dict get $design l]
    set pitch [dict get $place pitch]
    set poly [expr {[dict get $sheet poly] * $w / 2.0 / $l}]
    set gate [expr {$poly + 2.0 * [bar_section_ohm $pitch]}]
    set wiring [dict create rf 0.0 gnd 0.0 gate 0.0 shared 0.0]
    if {$form eq "single_n"} {
        lassign [side_ohm $design $place rf] power
        dict set wiring rf [expr {$fingers * $power}]
        # metal1, metal2 and metal3 of the band in parallel
        set band_sheet [expr {1.0 / (2.0 / [dict get $sheet metal1] + 1.0 / [dict get $sheet metal3])}]
        set band_height [expr {$bar_height + 2 * $band_over}]
        set length [expr {[dict get $place array_end] - [dict get $place tune_x] - $plate_left}]
        set along [expr {$fingers * $band_sheet * $length / $band_height / (3.0 * [dict get $place rows])}]
        dict set wiring gate [expr {$gate + $along}]
    } else {
        dict set wiring rf [expr {$gate + $fingers * [bands_power $design $place rf]}]
        lassign [side_ohm $design $place tune] power
        dict set wiring gnd [expr {$fingers * $power}]
    }
    return $wiring
}
