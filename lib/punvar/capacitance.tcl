namespace eval punvar::capacitance {
    # Coefficients in aF/um2 (area, overlap) and aF/um (perimeter,
    # sidewall, sideoverlap), nominal variants of style ngspice. Layers go
    # by plane: diff (allactivenonfet), poly (*poly, and as a target
    # allpolynonres), gate (the mvnfet channel, only ever a target), li,
    # m1, m2, m3.

    # sky130A.tech, extract section, defaultareacap
    variable areacap {poly 106.13 li 36.99 m1 25.78 m2 17.5 m3 12.37}

    # sky130A.tech, extract section, defaultperimeter
    variable perimc {poly 55.27 li 40.70 m1 40.57 m2 37.76 m3 40.99}

    # sky130A.tech, extract section, defaultsidewall (value, offset in um)
    variable sidewall {poly {16.0 0.0} li {25.5 0.14} m1 {44 0.25} m2 {50 0.3} m3 {74.0 0.40}}

    # sky130A.tech, extract section, defaultoverlap (upper layer first)
    variable overlap {
        {li diff} 55.3 {li poly} 94.16
        {m1 diff} 33.6 {m1 poly} 44.81 {m1 li} 114.20
        {m2 diff} 20.8 {m2 poly} 24.50 {m2 li} 37.56 {m2 m1} 133.86
        {m3 diff} 14.2 {m3 poly} 16.06 {m3 li} 20.79 {m3 m1} 34.54 {m3 m2} 86.19
    }

    # sky130A.tech, extract section, defaultsideoverlap (edge layer first)
    variable sideoverlap {
        {li diff} 44.27 {li poly} 51.85 {poly li} 25.14
        {m1 diff} 43.10 {m1 poly} 46.72 {poly m1} 16.69 {m1 li} 59.50 {li m1} 34.70
        {m2 diff} 39.54 {m2 poly} 41.22 {poly m2} 11.17 {m2 li} 46.28 {li m2} 21.74
        {m2 m1} 67.05 {m1 m2} 48.19
        {m3 diff} 42.25 {m3 poly} 43.53 {poly m3} 9.18 {m3 li} 46.71 {li m3} 15.08
        {m3 m1} 54.81 {m1 m3} 26.68 {m3 m2} 69.85 {m2 m3} 44.43
    }

    # A gate falls under every layer's allpolynonres rule, and metal3's
    # diff rule names allactive rather than allactivenonfet, so Magic adds
    # both rules for metal3.
    foreach layer {li m1 m2} {
        dict set sideoverlap [list $layer gate] [dict get $sideoverlap [list $layer poly]]
    }
    dict set sideoverlap {m3 gate} \
        [expr {[dict get $sideoverlap {m3 poly}] + [dict get $sideoverlap {m3 diff}]}]
    unset layer

    # sky130A.tech, extract section, sidehalo, in um
    variable sidehalo 8.0

    # Magic spreads an edge's fringe over the halo as 2/pi atan(k d), k
    # being the pair's overlap value (the layer's area value toward the
    # substrate) times FRINGE_MULT, a constant of Magic's extract/ExtTech.c.
    variable fringe_mult 0.02

    variable plane_order {diff 0 poly 0 gate 0 li 1 m1 2 m2 3 m3 4}

    # signoff reads the layout back from GDS, where each viali holds only
    # its mcon cuts (cut_rule of floorplan.tcl)

    namespace export capacitances capacitance_terms
}

# the share of an edge's fringe that lands between near and far
proc punvar::capacitance::fringe_share {k near far} {
    variable sidehalo
    set near [expr {max(0.0, min($near, $sidehalo))}]
    set far [expr {max(0.0, min($far, $sidehalo))}]
    if {$far <= $near} {
        return 0.0
    }
    return [expr {0.6366 * (atan($k * $far) - atan($k * $near))}]
}

# the fringe constant from one layer toward another, or toward sub
proc punvar::capacitance::fringe_k {layer target} {
    variable areacap
    variable overlap
    variable fringe_mult
    if {$target eq "sub"} {
        return [expr {[dict get $areacap $layer] * $fringe_mult}]
    }
    if {$target eq "gate"} {
        set target poly
    }
    set key [list $layer $target]
    if {![dict exists $overlap $key]} {
        set key [list $target $layer]
    }
    return [expr {[dict get $overlap $key] * $fringe_mult}]
}

# the part of a viali run that its mcon cuts cover
proc punvar::capacitance::cut_cover {length} {
    namespace upvar ::punvar::floorplan cut_rule cut_rule
    return [expr {[punvar::floorplan::cuts mcon $length] * [lindex [dict get $cut_rule mcon] 0]}]
}

# The bands that an edge at distance d0 beside the array sees, across a
# strip of strip_net (zone strip) or across the gate poly alone (zone
# gates). Magic hides the substrate share of every same-net shape it
# finds, stacked or not, so a strip of the edge's own net lists all three.
proc punvar::capacitance::across_array {geometry zone strip_net edge_net d0} {
    variable sidehalo
    foreach key {n pitch sd li_margin m1_margin contact strap} {
        set $key [dict get $geometry $key]
    }
    set bands {}
    for {set j 0} {$j <= $n} {incr j} {
        set d [expr {$d0 + $j * $pitch}]
        if {$d >= $sidehalo} {
            break
        }
        if {$zone eq "strip"} {
            set strap_near [expr {$d + $m1_margin}]
            set strap_far [expr {$strap_near + $strap}]
            if {$strip_net eq $edge_net} {
                lappend bands [list self diff $d [expr {$d + $sd}]] \
                    [list self m1 $strap_near $strap_far] \
                    [list self li [expr {$d + $li_margin}] [expr {$d + $li_margin + $contact}]]
            } else {
                lappend bands [list $strip_net diff $d $strap_near] \
                    [list $strip_net m1 $strap_near $strap_far] \
                    [list $strip_net diff $strap_far [expr {$d + $sd}]]
            }
        }
        if {$j < $n} {
            set layer [expr {$zone eq "strip" ? "gate" : "poly"}]
            lappend bands [list tune $layer [expr {$d + $sd}] [expr {$d + $pitch}]]
        }
    }
    return $bands
}

# the reported pair of two nets, or nothing for a net with itself or ctl
proc punvar::capacitance::cap_pair {a b} {
    switch -- [lsort [list $a $b]] {
        {gnd rf} { return rf_gnd }
        {rf tune} { return rf_tune }
        {gnd tune} { return tune_gnd }
    }
    return ""
}

proc punvar::capacitance::cap_term {termsName name a b value} {
    upvar 1 $termsName terms
    set pair [cap_pair $a $b]
    if {$pair ne "" && $value != 0.0} {
        lappend terms [list $name $pair $value]
    }
}

# The fringe of straight edges of net on layer, length um in all. Each
# target {net layer near far} is a band of another shape across the halo;
# one on a lower plane also hides its share from the substrate, and one
# of net self only does that. A same-plane shape at dist, given as block
# {net dist ?counted? ?layer?}, ends the halo there and couples by
# sidewall unless the facing edge has counted it. With perimeter 0 only
# the coupling is added, where another call holds the edge's substrate.
proc punvar::capacitance::fringe_edge {termsName name net layer length targets {block {}} {perimeter 1}} {
    upvar 1 $termsName terms
    variable perimc
    variable sidewall
    variable sideoverlap
    variable sidehalo
    variable plane_order
    if {$length <= 0.0} {
        return
    }
    set k_sub [fringe_k $layer sub]
    set kept 1.0
    set reach $sidehalo

    # Magic takes the share kept short of a block from the edge's tile
    # type, not its residue, so along a viali cut the share of metal1
    # holds; block_layer names that layer.
    if {$block ne ""} {
        lassign $block other dist counted block_layer
        if {$dist < $sidehalo} {
            set reach $dist
            set k_block [expr {$block_layer eq "" ? $k_sub : [fringe_k $block_layer sub]}]
            set kept [expr {$kept - (1.0 - [fringe_share $k_block 0.0 $dist])}]
            if {$counted ne "counted" && $other ne "self" && $other ne $net} {
                lassign [dict get $sidewall $layer] value offset
                cap_term terms "$name sidewall" $net $other \
                    [expr {$value * $length / ($dist + $offset)}]
            }
        }
    }

    foreach target $targets {
        lassign $target other target_layer near far
        set far [expr {min($far, $reach)}]
        if {$far <= $near} {
            continue
        }
        if {[dict get $plane_order $target_layer] < [dict get $plane_order $layer]} {
            set kept [expr {$kept - [fringe_share $k_sub $near $far]}]
        }
        if {$other ne "self" && $other ne $net} {
            set share [fringe_share [fringe_k $layer $target_layer] $near $far]
            cap_term terms "$name fringe" $net $other \
                [expr {[dict get $sideoverlap [list $layer $target_layer]] * $length * $share}]
        }
    }
    if {$perimeter} {
        cap_term terms "$name perimeter" $net gnd \
            [expr {[dict get $perimc $layer] * $length * $kept}]
    }
}

# Each term of the wiring capacitance as {name pair aF}. The pwell, and
# so Magic's substrate, is gnd, so every capacitance to the substrate
# counts toward gnd.
proc punvar::capacitance::capacitance_terms {design} {
    variable areacap
    variable overlap
    namespace upvar ::punvar::floorplan drawn drawn
    variable sidehalo
    namespace upvar ::punvar::floorplan bus_height bus_height bus_gap bus_gap bar_gap bar_gap \
        bar_height bar_height endcap endcap ring_width ring_width ring_clear ring_clear \
        strap_width strap_width tune_width tune_width head_length head_length

    set place [punvar::floorplan::place $design]
    foreach key {per_row pitch sd unit_height gnd_x tune_x array_x array_end rf_x ring_x \
            height rp_y rbias_y ring_y buses strips} {
        set $key [dict get $place $key]
    }
    foreach key {w l rows rp_w rp_l rbias_w} {
        set $key [dict get $design $key]
    }
    dict for {key value} $drawn {
        set $key $value
    }
    set n $per_row
    set contact $punvar::geometry::contact
    set g $bus_gap
    set e $endcap
    set bg $bar_gap
    set bh $bar_height
    set hb $bus_height
    set li_margin [expr {($sd - $contact) / 2.0}]
    set m1_margin [expr {($sd - $strap) / 2.0}]
    set li_length [expr {$w + 2 * $overhang}]
    set cut_length [cut_cover [expr {$w - 2 * $cut_inset}]]
    set bar_li [expr {$bh - 2 * $bar_inset}]
    set tap_height [expr {$hb - 2 * $tap_inset}]
    set side_gap [expr {$array_x - $tune_x - $tune_width}]
    set bar_length [expr {$n * $pitch - $sd}]
    set gates [expr {$n * $l * $rows}]
    set regions [expr {($n + 1) * $rows}]
    set terms {}

    # From a bus edge into its strip the gate poly runs from the near
    # endcap to the far one; the next bus lies one unit away.
    set poly_near [expr {$g - $e}]
    set poly_far [expr {2 * $w + $g + 2 * $bg + $bh + $e}]

    # Each row holds one strip of each net. rf edges hold the sidewalls
    # between rf and gnd shapes, so gnd edges mark theirs as counted.
    foreach net {gnd rf} {
        set other [expr {$net eq "rf" ? "gnd" : "rf"}]
        set counted [expr {$net eq "rf" ? "" : "counted"}]
        set bus_block [list $other $unit_height $counted]

        # contacts and straps beside each gate
        set facing [expr {$l + 2 * $li_margin}]
        set beside [list [list tune gate $li_margin [expr {$li_margin + $l}]] \
            [list self diff 0.0 $li_margin] [list self diff [expr {$li_margin + $l}] $facing]]
        fringe_edge terms "$net contacts at cuts" $net li [expr {2 * $gates / $l * $cut_length}] \
            $beside [list self $facing "" m1]
        fringe_edge terms "$net contacts" $net li [expr {2 * $gates / $l * ($li_length - $cut_length)}] \
            $beside [list self $facing]
        set facing [expr {$l + 2 * $m1_margin}]
        fringe_edge terms "$net straps" $net m1 [expr {2 * $gates / $l * ($w + $e)}] \
            [list [list tune gate $m1_margin [expr {$m1_margin + $l}]] \
                [list self diff 0.0 $m1_margin] [list self diff [expr {$m1_margin + $l}] $facing]] \
            [list self $facing]
        fringe_edge terms "$net straps over gap" $net m1 [expr {2 * $gates / $l * ($g - $e)}] {} \
            [list self $facing]
        cap_term terms "$net straps over gap" $net gnd \
            [expr {[dict get $areacap m1] * $regions * ($strap * $g - $contact * $overhang)}]

        # outer sides of the end regions; the left ones face the tune strap
        set left_li [expr {$li_margin + $side_gap}]
        fringe_edge terms "$net end contacts left" $net li [expr {$rows * $cut_length}] \
            [list [list self diff 0.0 $li_margin]] [list tune $left_li "" m1]
        fringe_edge terms "$net end contacts left" $net li [expr {$rows * ($li_length - $cut_length)}] \
            [list [list self diff 0.0 $li_margin]] [list tune $left_li]
        fringe_edge terms "$net end contacts right" $net li [expr {$rows * $li_length}] \
            [list [list self diff 0.0 $li_margin]]
        fringe_edge terms "$net end straps left" $net m1 [expr {$rows * ($w + $g)}] \
            [list [list self diff 0.0 $m1_margin] \
                [list tune li [expr {$m1_margin + $side_gap}] [expr {$m1_margin + $side_gap + $tune_width}]]]
        fringe_edge terms "$net end straps right" $net m1 [expr {$rows * ($w + $g)}] \
            [list [list self diff 0.0 $m1_margin]]

        # bus edge along the strip
        set into_strip [list [list tune poly $poly_near $poly_far]]
        fringe_edge terms "$net bus m1 at gates" $net m1 $gates $into_strip $bus_block
        fringe_edge terms "$net bus m2 at gates" $net m2 $gates $into_strip $bus_block
        set over_diff [list [list self diff $g [expr {$g + $w}]]]
        fringe_edge terms "$net bus m1 beside straps" $net m1 [expr {2 * $m1_margin * $regions}] \
            $over_diff $bus_block
        fringe_edge terms "$net bus m2 beside straps" $net m2 [expr {2 * $m1_margin * $regions}] \
            $over_diff $bus_block
        set over_strap [linsert $over_diff 0 [list self m1 0.0 [expr {$g + $w}]]]
        fringe_edge terms "$net bus m2 over straps" $net m2 [expr {($strap - $contact) * $regions}] \
            $over_strap $bus_block
        fringe_edge terms "$net bus m2 over straps" $net m2 [expr {$contact * $regions}] \
            [linsert $over_strap end [list self li [expr {$g - $overhang}] [expr {$g + $w + $overhang}]]] \
            $bus_block

        # endcaps up to the bus and to the straps beside them
        if {$net eq "gnd"} {
            set tap_near [expr {$poly_near + $tap_inset}]
            set tap_far [expr {$poly_near + $hb - $tap_inset}]
            fringe_edge terms "endcaps to gnd bus" tune poly $gates \
                [list [list gnd m1 $poly_near $tap_near] [list gnd li $tap_near $tap_far] \
                    [list gnd m1 $tap_far [expr {$poly_near + $hb}]]] {} 0
            fringe_edge terms "taps to gates" gnd li $gates \
                [list [list tune poly $tap_near [expr {$poly_far + $tap_inset}]]] \
                [list tune [expr {$tap_inset + $g + $w + $bg + $bar_inset}] counted]
        } else {
            fringe_edge terms "endcaps to rf bus" tune poly $gates \
                [list [list rf m1 $poly_near [expr {$poly_near + $hb}]]] {} 0
        }
        fringe_edge terms "endcaps to $net straps" tune poly [expr {2 * $gates / $l * $e}] \
            [list [list $net m1 $m1_margin [expr {$m1_margin + $strap}]]] {} 0

        # bar side of the strip
        set to_strip [expr {$bar_inset + $bg}]
        set to_contact [expr {$to_strip - $overhang}]
        set columns [expr {$n * $rows}]
        fringe_edge terms "bar beside $net regions" tune li [expr {$columns * ($sd - $contact)}] \
            [list [list self poly 0.0 $bar_inset] [list $net diff $to_strip [expr {$to_strip + $w}]]]
        fringe_edge terms "bar beside $net regions" tune li [expr {$columns * ($strap - $contact)}] \
            [list [list $net m1 $to_strip [expr {$to_strip + $w + $g + $hb}]]] {} 0
        fringe_edge terms "bar at $net contacts" tune li [expr {$columns * $contact}] \
            [list [list self poly 0.0 $bar_inset]] [list $net $to_contact]
        set along_gates [list [list self poly 0.0 [expr {$to_strip + $w + $e}]]]
        if {$net eq "gnd"} {
            fringe_edge terms "bar at gates toward taps" tune li $gates $along_gates \
                [list gnd [expr {$to_strip + $w + $g + $tap_inset}]]
        } else {
            fringe_edge terms "bar at gates" tune li $gates $along_gates
        }
        set inner [expr {($n - 1) * $rows * $contact}]
        fringe_edge terms "poly bar to $net contacts" tune poly $inner \
            [list [list $net li [expr {$bg - $overhang}] [expr {$bg + $w + $overhang}]]] {} 0
        fringe_edge terms "$net contact ends at bar" $net li $inner \
            [list [list tune poly [expr {$bg - $overhang}] [expr {$bg - $overhang + $bh}]]] \
            [list tune $to_contact counted]
        fringe_edge terms "$net contact ends at bus" $net li [expr {$regions * $contact}] {}
        fringe_edge terms "$net strap ends at bar" $net m1 [expr {$regions * $strap}] \
            [list [list tune poly $bg [expr {$bg + $bar_inset}]] \
                [list tune li [expr {$bg + $bar_inset}] [expr {$bg + $bh - $bar_inset}]] \
                [list tune poly [expr {$bg + $bh - $bar_inset}] [expr {$bg + $bh}]]] \
            [list $other [expr {2 * $bg + $bh}] $counted]
    }

    # Facing gate sides stand sd apart, and endcaps face the next row's
    # across an inner bus, so each hides the other's fringe.
    cap_term terms "poly area" tune gnd \
        [expr {[dict get $areacap poly] * $rows * ($n * $l * 2 * ($e + $bg) + $bar_length * $bh)}]
    set inner_ends [expr {2 * $n * $l * ($rows - 1)}]
    fringe_edge terms "poly endcaps" tune poly $inner_ends {} [list self [expr {2 * ($g - $e) + $hb}]]
    fringe_edge terms "poly endcaps" tune poly [expr {2 * $gates - $inner_ends}] {}
    set sides [expr {$rows * 4 * ($e + $bg)}]
    fringe_edge terms "poly gate sides" tune poly [expr {($n - 1) * $sides}] {} [list self $sd]
    fringe_edge terms "poly gate sides" tune poly $sides {}
    fringe_edge terms "poly bar sides" tune poly [expr {$rows * 2 * ($bar_length - $n * $l + $bh)}] {}

    # locali bar past the poly, to the tune strap
    cap_term terms "bar locali area" tune gnd \
        [expr {[dict get $areacap li] * $rows * $bar_li * ($side_gap + $sd)}]
    fringe_edge terms "bar locali sides" tune li [expr {2 * $rows * $side_gap}] {}
    fringe_edge terms "bar locali ends" tune li [expr {$rows * $bar_li}] {}

    # tune strap from the first bar up into the bias resistor head
    set tune_length [expr {$rbias_y + $rbias_w - [lindex $strips 0 1] - $bar_inset}]
    cap_term terms "tune strap area" tune gnd \
        [expr {[dict get $areacap li] * $tune_width * ($tune_length - $rbias_w)}]
    fringe_edge terms "tune strap left" tune li $tune_length {} [list gnd [expr {$tune_x - $ring_width}]]
    fringe_edge terms "tune strap end" tune li $tune_width {}
    set rf_buses 0
    set crossings 0
    foreach bus $buses {
        if {[lindex $bus 0] eq "rf"} {
            incr rf_buses
        } elseif {[lindex $bus 1] > [lindex $strips 0 1]} {
            incr crossings
        }
    }
    set gnd_buses [expr {$rows + 1 - $rf_buses}]
    set at_taps [expr {$crossings * $tap_height}]
    set at_ends [expr {2 * $rows * $li_length}]
    fringe_edge terms "tune strap right" tune li $at_taps {} [list gnd $side_gap]
    fringe_edge terms "tune strap right" tune li $at_ends {} \
        [list other [expr {$side_gap + $li_margin}] counted]
    fringe_edge terms "tune strap right" tune li \
        [expr {$tune_length - $at_taps - $at_ends - $rows * $bar_li}] {}

    # gnd buses across the tune strap
    set crossed [expr {$tune_width * $hb * $crossings}]
    cap_term terms "gnd buses over tune strap" tune gnd [expr {[dict get $overlap {m1 li}] * $crossed}]
    foreach layer {m1 m2} {
        fringe_edge terms "gnd buses over tune strap" gnd $layer \
            [expr {2 * $tune_width * $crossings}] [list [list tune li 0.0 $unit_height]]
    }
    fringe_edge terms "tune strap under gnd buses" tune li [expr {$hb * $crossings}] \
        [list [list gnd m1 0.0 $tune_x]] {} 0
    fringe_edge terms "tune strap under gnd buses" tune li [expr {$hb * $crossings}] \
        [list [list gnd m1 0.0 [expr {$array_end - $tune_x - $tune_width}]]] {} 0

    # gnd metal3 strap beside the tune strap
    set m3_gap [expr {$tune_x - $gnd_x - $strap_width}]
    set open [expr {$tune_length - $crossings * $hb}]
    fringe_edge terms "gnd m3 strap to tune strap" gnd m3 $open \
        [list [list tune li $m3_gap [expr {$m3_gap + $tune_width}]]]
    fringe_edge terms "tune strap to gnd m3 strap" tune li $open \
        [list [list gnd m3 $m3_gap [expr {$m3_gap + $strap_width}]]] {} 0

    # rf buses: the tune strap off the left end, the ring off the right
    set bus_end [expr {$rf_x + $strap_width}]
    set bus_span [expr {$bus_end - $array_x}]
    set rf_ends [expr {$rf_buses * $hb}]
    cap_term terms "rf bus area" rf gnd [expr {[dict get $areacap m1] * $rf_ends * $bus_span}]
    foreach layer {m1 m2} {
        fringe_edge terms "rf bus left ends" rf $layer $rf_ends \
            [list [list tune li $side_gap [expr {$side_gap + $tune_width}]]]
        fringe_edge terms "rf bus past the array" rf $layer \
            [expr {$rows * ($bus_end - $array_end)}] {}
    }
    fringe_edge terms "rf bus right ends" rf m1 $rf_ends {} [list gnd $ring_clear]
    fringe_edge terms "rf bus right ends" rf m2 $rf_ends \
        [list [list gnd m1 $ring_clear [expr {$ring_clear + $ring_width}]]]
    fringe_edge terms "tune strap to rf bus ends" tune li $rf_ends \
        [list [list rf m1 $side_gap [expr {$side_gap + $bus_span}]]] {} 0
    fringe_edge terms "ring to rf bus ends" gnd m1 $rf_ends \
        [list [list rf m2 $ring_clear [expr {$ring_clear + $bus_span}]]] {} 0

    # with an odd row count the top bus is rf and faces the top of the ring
    set top [lindex $buses end]
    if {[lindex $top 0] eq "rf"} {
        set to_ring [expr {$ring_y - [lindex $top 2]}]
        fringe_edge terms "rf top bus" rf m1 $bus_span {} [list gnd $to_ring]
        fringe_edge terms "rf top bus" rf m2 $bus_span \
            [list [list gnd m1 $to_ring [expr {$to_ring + $ring_width}]]]
    }

    # bias resistor head on tune, between the top bus and the ring
    set head_m1 [expr {$head_length - 2 * $head_inset_x}]
    set head_high [expr {$rbias_w - 2 * $head_inset_y}]
    set head_x1 [expr {$tune_x + $head_inset_x}]
    set head_x2 [expr {$head_x1 + $head_m1}]
    set head_gap [expr {$rbias_y - [lindex $top 2] + $head_inset_y}]
    if {[lindex $top 0] eq "gnd"} {
        set over_bus [expr {max(0.0, min($head_x2, $array_end) - $head_x1)}]
    } else {
        set over_bus [expr {max(0.0, $head_x2 - max($head_x1, $array_x))}]
    }
    set head_to_m3 [expr {$head_x1 - $gnd_x - $strap_width}]
    set head_to_ring [expr {$ring_clear + $head_inset_y}]
    fringe_edge terms "bias head bottom" tune m1 $over_bus {} [list [lindex $top 0] $head_gap]
    fringe_edge terms "bias head bottom" tune m1 [expr {$head_m1 - $over_bus}] {}
    fringe_edge terms "bias head top" tune m1 $head_m1 {} [list gnd $head_to_ring]
    fringe_edge terms "bias head left" tune m1 $head_high {} [list gnd [expr {$head_x1 - $ring_width}]]
    fringe_edge terms "bias head right" tune m1 $head_high {}
    fringe_edge terms "top bus to bias head" [lindex $top 0] m2 $over_bus \
        [list [list tune m1 $head_gap [expr {$head_gap + $head_high}]]]
    fringe_edge terms "bias head to top bus" tune m1 $over_bus \
        [list [list [lindex $top 0] m2 $head_gap [expr {$head_gap + $hb}]]] {} 0
    fringe_edge terms "gnd m3 strap to bias head" gnd m3 $head_high \
        [list [list tune m1 $head_to_m3 [expr {$head_to_m3 + $head_m1}]]]
    fringe_edge terms "bias head to gnd m3 strap" tune m1 $head_high \
        [list [list gnd m3 $head_to_m3 [expr {$head_to_m3 + $strap_width}]]] {} 0
    fringe_edge terms "ring to bias head" gnd li $head_m1 \
        [list [list tune m1 $head_to_ring [expr {$head_to_ring + $head_high}]]] {} 0

    # rf metal3 strap from the foot of Rp to the pin, over the ring's top
    set m3_low [expr {$rp_y + $head_inset_y}]
    set m3_length [expr {$height - $m3_low}]
    set tower_w $head_m1
    set tower_h [expr {$rp_w - 2 * $head_inset_y}]
    set to_ring [expr {$m3_low - $ring_width}]
    cap_term terms "rf m3 strap area" rf gnd [expr {[dict get $areacap m3] * \
        ($strap_width * ($m3_length - $ring_width - $rf_ends) - $tower_w * $tower_h)}]
    cap_term terms "rf m3 strap over ring" rf gnd \
        [expr {[dict get $overlap {m3 m1}] * $strap_width * $ring_width}]
    fringe_edge terms "rf m3 strap top" rf m3 $strap_width {}
    fringe_edge terms "rf m3 strap bottom" rf m3 $strap_width \
        [list [list gnd m1 $to_ring [expr {$to_ring + $ring_width}]]]
    fringe_edge terms "rf m3 strap right" rf m3 $m3_length \
        [list [list gnd m1 $ring_clear [expr {$ring_clear + $ring_width}]]]
    foreach layer {m1 li} {
        fringe_edge terms "ring to rf m3 strap" gnd $layer $m3_length \
            [list [list rf m3 $ring_clear [expr {$ring_clear + $strap_width}]]] {} 0
        fringe_edge terms "ring to rf m3 strap" gnd $layer $strap_width \
            [list [list rf m3 $to_ring [expr {$to_ring + $m3_length}]]] {} 0
        fringe_edge terms "ring to rf m3 strap" gnd $layer $strap_width \
            [list [list rf m3 0.0 [expr {$m3_length - $ring_width}]]] {} 0
    }

    # its left edge passes rf buses, gnd bus ends and Rp's gnd head
    set gnd_gap [expr {$rf_x - $array_end}]
    set rp_x [expr {$bus_end - $rp_inset - (2 * $head_length + $rp_l - $body_short)}]
    set head_near [expr {$rf_x - ($rp_x + $head_length - $head_inset_x)}]
    set below_bus [expr {[lindex $buses 0 1] - $m3_low}]
    set bus_reach [expr {$rf_x - $array_x}]
    set gnd_ends [expr {$gnd_buses * $hb}]
    fringe_edge terms "rf m3 strap at rf buses" rf m3 $rf_ends \
        [list [list self m2 0.0 $bus_reach] [list self m1 0.0 $bus_reach]]
    fringe_edge terms "rf m3 strap at gnd bus ends" rf m3 $gnd_ends \
        [list [list gnd m2 $gnd_gap $rf_x]]
    fringe_edge terms "rf m3 strap at Rp gnd head" rf m3 $below_bus \
        [list [list gnd m1 $head_near [expr {$head_near + $head_m1}]]]
    fringe_edge terms "rf m3 strap left" rf m3 \
        [expr {$m3_length - $rf_ends - $gnd_ends - $below_bus - $rows * $unit_height}] {}
    set to_m3 [list [list rf m3 $gnd_gap [expr {$gnd_gap + $strap_width}]]]
    fringe_edge terms "gnd bus ends to rf m3 strap" gnd m2 $gnd_ends $to_m3 {} 0
    fringe_edge terms "gnd bus ends to rf m3 strap" gnd m1 $gnd_ends $to_m3 {} 0
    fringe_edge terms "gnd bus ends to rf m3 strap" gnd li [expr {$gnd_buses * $tap_height}] $to_m3 {} 0
    fringe_edge terms "Rp gnd head to rf m3 strap" gnd m1 $below_bus \
        [list [list rf m3 $head_near [expr {$head_near + $strap_width}]]] {} 0

    # both metal3 straps beside every row: rf from the right, gnd from the
    # left past the tune strap
    set geometry [dict create n $n pitch $pitch sd $sd li_margin $li_margin \
        m1_margin $m1_margin contact $contact strap $strap]
    set gnd_d0 [expr {$array_x - $gnd_x - $strap_width}]
    foreach {net d0 bar_li_from} [list rf $gnd_gap [expr {$gnd_gap + $sd}] \
            gnd $gnd_d0 [expr {$m3_gap + $tune_width}]] {
        set bar_end [expr {$d0 + $n * $pitch}]
        set gate_poly [across_array $geometry gates {} $net $d0]
        set zones [list \
            endcaps [expr {2 * $e}] $gate_poly \
            extensions [expr {2 * $bg}] $gate_poly \
            bar [expr {$bh - $bar_li}] [list [list tune poly [expr {$d0 + $sd}] $bar_end]] \
            "bar locali" $bar_li [list [list tune li $bar_li_from $bar_end]] \
            "rf strips" $w [across_array $geometry strip rf $net $d0] \
            "gnd strips" $w [across_array $geometry strip gnd $net $d0] \
            gaps [expr {2 * ($g - $e)}] {}]
        foreach {zone length bands} $zones {
            fringe_edge terms "$net m3 strap beside $zone" $net m3 [expr {$rows * $length}] $bands
        }
    }
    set to_m3 [expr {$gnd_gap + $m1_margin}]
    fringe_edge terms "gnd end straps to rf m3 strap" gnd m1 [expr {$rows * ($w + $g)}] \
        [list [list rf m3 $to_m3 [expr {$to_m3 + $strap_width}]]] {} 0
    set to_m3 [expr {$gnd_gap + $li_margin}]
    fringe_edge terms "gnd end contacts to rf m3 strap" gnd li [expr {$rows * $li_length}] \
        [list [list rf m3 $to_m3 [expr {$to_m3 + $strap_width}]]] {} 0
    set to_m3 [expr {$gnd_gap + $sd}]
    fringe_edge terms "last gate to rf m3 strap" tune poly [expr {$rows * 2 * ($e + $bg)}] \
        [list [list rf m3 $to_m3 [expr {$to_m3 + $strap_width}]]] {} 0
    set to_m3 [expr {$gnd_d0 + $m1_margin}]
    fringe_edge terms "rf end straps to gnd m3 strap" rf m1 [expr {$rows * ($w + $g)}] \
        [list [list gnd m3 $to_m3 [expr {$to_m3 + $strap_width}]]] {} 0

    # Rp's rf head carries a tower of metal1 and metal2 under the strap
    set tower_x1 [expr {$bus_end - $rp_inset - $head_length + $head_inset_x}]
    set tower_right [expr {$ring_x - ($tower_x1 + $tower_w)}]
    set tower_left [expr {$tower_x1 - ($rf_x - $head_near)}]
    fringe_edge terms "Rp tower" rf m1 $tower_w {} [list gnd $to_ring]
    fringe_edge terms "Rp tower" rf m1 $tower_h {} [list gnd $tower_right]
    fringe_edge terms "Rp tower" rf m1 $tower_h {} [list gnd $tower_left]
    fringe_edge terms "Rp tower" rf m1 $tower_w {}
    fringe_edge terms "Rp tower" rf m2 $tower_w \
        [list [list gnd m1 $to_ring [expr {$to_ring + $ring_width}]]]
    fringe_edge terms "Rp tower" rf m2 $tower_h \
        [list [list gnd m1 $tower_right [expr {$tower_right + $ring_width}]]]
    fringe_edge terms "Rp tower" rf m2 $tower_h \
        [list [list gnd m1 $tower_left [expr {$tower_left + $head_m1}]]]
    fringe_edge terms "Rp tower" rf m2 $tower_w {}

    # one term per name and pair
    set merged [dict create]
    foreach term $terms {
        lassign $term name pair value
        dict set merged [list $name $pair] \
            [expr {([dict exists $merged [list $name $pair]] ? [dict get $merged [list $name $pair]] : 0.0) + $value}]
    }
    set terms {}
    dict for {key value} $merged {
        lappend terms [list {*}$key $value]
    }
    return $terms
}

# the wiring capacitance of a floorplan by net pair, in F
proc punvar::capacitance::capacitances {design} {
    variable capacitance_memo
    switch -- [dict get $design form] {
        pair_p {
            return [pair_p_capacitances $design]
        }
        single_n - single_p {
            return [single_capacitances $design]
        }
    }
    # a single's searches ask for the same pair array at every bypass ratio
    if {[info exists capacitance_memo($design)]} {
        return $capacitance_memo($design)
    }
    set sums [dict create rf_gnd 0.0 rf_tune 0.0 tune_gnd 0.0]
    foreach term [capacitance_terms $design] {
        lassign $term name pair value
        dict set sums $pair [expr {[dict get $sums $pair] + $value * 1e-18}]
    }
    set capacitance_memo($design) $sums
    return $sums
}

namespace eval punvar::capacitance {
    # metal4 plate capacitance in aF/um2, from the same file's extract
    # section: to the substrate and over metal2
    variable plate_cap {sub 8.42 m2 20.33}
}

# The wiring capacitance of a single, an estimate until a single is drawn
# and extracted. Its array is the pair array of the same strips with every
# strip on the one device, so the pair model of that array gives the terms
# of the strips, buses and gates: for single_n, whose diffusion is rf, the
# rf terms of both strips (twice the pair's), and for single_p, whose
# diffusion and well are tune, the bars' terms toward tune, with the
# n-well and the straps of pfet_outside. The tune plate
# of the bypass adds its overlap of the buses (rf in single_n) or of the
# rf lines over the bars (single_p) and of the substrate elsewhere.
proc punvar::capacitance::single_capacitances {design} {
    variable plate_cap
    namespace upvar ::punvar::floorplan bus_height bus_height bar_height bar_height \
        strap_width strap_width
    set form [dict get $design form]
    set place [punvar::floorplan::place $design]
    set equivalent [dict replace [dict remove $design mim_model mim_w mim_l] form pair_n \
        fingers [expr {[dict get $design fingers] / 2}] rows [dict get $place rows]]
    set pair [capacitances $equivalent]

    lassign [dict get $place plate] x1 y1 x2 y2
    set plate_area [expr {($x2 - $x1) * ($y2 - $y1)}]
    set bus_area 0.0
    foreach bus [dict get $place buses] {
        lassign $bus - low high
        set bus_area [expr {$bus_area + ($x2 - [dict get $place array_x]) * max(0.0, min($high, $y2) - max($low, $y1))}]
    }
    set line_area [expr {[dict get $place rows] * [dict get $place per_row] * [dict get $place pitch] * $bar_height}]
    set facing [expr {$form eq "single_n" ? $bus_area : $line_area}]
    set plate_rf [expr {[dict get $plate_cap m2] * $facing * 1e-18}]
    set plate_gnd [expr {[dict get $plate_cap sub] * ($plate_area - $facing) * 1e-18}]

    if {$form eq "single_n"} {
        return [dict create rf_gnd [expr {2.0 * [dict get $pair rf_gnd]}] \
            rf_tune [expr {2.0 * [dict get $pair rf_tune] + $plate_rf}] \
            tune_gnd [expr {[dict get $pair tune_gnd] + $plate_gnd}]]
    }
    # single_p: the array lies in the tune well, so the bars' terms toward
    # the strips and the substrate all face tune
    lassign [pfet_outside $design $place] strap_rf strap_tune well
    return [dict create rf_gnd $strap_rf \
        rf_tune [expr {[dict get $pair rf_tune] + [dict get $pair tune_gnd] + $plate_rf}] \
        tune_gnd [expr {$well + $strap_tune + $plate_gnd}]]
}

namespace eval punvar::capacitance {
    # sky130A.tech, extract section: the n-well's area capacitance to the
    # substrate, aF/um2
    variable well_cap 120.0
}

# The terms of a pFET form outside its pair-equivalent array, in F: the rf
# strap's metal3 from Rp to the pin and the tune strap's toward the
# substrate (area and perimeter, without fringe shares), and the n-well's
# area toward the substrate.
proc punvar::capacitance::pfet_outside {design place} {
    variable areacap
    variable perimc
    variable well_cap
    namespace upvar ::punvar::floorplan well_x well_x well_y well_y strap_width strap_width \
        tune_width tune_width
    set buses [dict get $place buses]
    set rf_length [expr {[dict get $place height] - [dict get $place rp_y]}]
    set strap_rf [expr {([dict get $areacap m3] * $strap_width * $rf_length \
        + [dict get $perimc m3] * 2.0 * ($rf_length + $strap_width)) * 1e-18}]
    set tune_length [expr {[dict get $place rbias_y] - [lindex $buses 0 1]}]
    set strap_tune [expr {([dict get $areacap m3] * $tune_width * $tune_length \
        + [dict get $perimc m3] * 2.0 * ($tune_length + $tune_width)) * 1e-18}]
    set well_w [expr {[dict get $place array_end] - [dict get $place array_x] + 2.0 * $well_x}]
    set well_h [expr {[lindex $buses end 2] - [lindex $buses 0 1] + 2.0 * $well_y}]
    return [list $strap_rf $strap_tune [expr {$well_cap * $well_w * $well_h * 1e-18}]]
}

# The wiring capacitance of pair_p, an estimate from the pair_n model of
# the same array: its strips and buses and the n-well under them are tune,
# and its bars alternate between rf and gnd, so the bars' terms toward
# the strips and the substrate split evenly between rf_tune and tune_gnd.
# The n-well and the straps outside the array add their terms.
proc punvar::capacitance::pair_p_capacitances {design} {
    set place [punvar::floorplan::place $design]
    set pair [capacitances [dict replace $design form pair_n]]
    set bars [expr {([dict get $pair rf_tune] + [dict get $pair tune_gnd]) / 2.0}]
    lassign [pfet_outside $design $place] strap_rf strap_tune well
    return [dict create rf_gnd $strap_rf rf_tune $bars tune_gnd [expr {$bars + $well + $strap_tune}]]
}
