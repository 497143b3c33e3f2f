namespace eval punvar::predict {
    variable z0 50.0
    # the rf bench's detector budget at rf
    variable load_f 50e-15
    # The rc extraction returns the finger bodies to gnd through the taps
    # and the ring with 8.9 to 11.7 ohm in all, over six floorplans of
    # 40 to 80 fingers, 2 to 8 rows and W 3 and 5 um (doc/sizing.rst). The
    # model takes the middle of that range; it is not derived from geometry.
    variable body_ohm 10.0

    namespace export cell_ratios terms junction_scale admittances gamma wiring rp_ohm design_figures
}

# The quasi-static currents of one cell with rf at 1 V and gnd and ctl at 0,
# from the finger's small-signal values, as the ratios that the wiring of a
# floorplan turns into impedance. A resistor R carrying the current I_k of
# a port current I adds R (I_k/I)^2 to the port's impedance, and a
# capacitor C across a voltage V_k adds j omega C V_k^2 to its admittance
# (both to first order, for a reciprocal network). Returns a dictionary of
# complex numbers: rf, gnd, gate and body (squared current ratios), shared
# (twice the product of the gnd and body ratios), rf_tune and tune_gnd
# (squared voltages). A single's cell holds its bypass, a complex
# admittance from tune to gnd; its gnd ratio is that of the current that
# returns through the bypass path (single_n) or reaches the bypass on the
# tune buses (single_p), and its gate ratio that of the gate path of
# single_n, which in single_p is the rf path.
proc punvar::predict::cell_ratios {form op omega share {bypass ""}} {
    set cgc [dict get $op cgc]
    set cgb [dict get $op cgb]
    set overlap [expr {[dict get $op cgt] - $cgc - $cgb}]
    set drive [expr {$cgc + $overlap}]
    set bias [list [expr {1.0 / $share}] 0.0]
    if {[string match single_* $form] && [llength $bypass] != 2} {
        error "a $form cell needs its bypass as a complex admittance"
    }
    switch -- $form {
        pair_n {
            # both fingers at the bias of the pair; the rf finger's drain,
            # source and body face rf and gnd, the gnd finger's only gnd
            set whole [expr {$omega * 2 * ($drive + $cgb)}]
            set tune [punvar::complex::div [list 0.0 [expr {$omega * $drive}]] [list [lindex $bias 0] $whole]]
            set across [punvar::complex::sub {1.0 0.0} $tune]
            set port [punvar::complex::add \
                [punvar::complex::mul [list 0.0 [expr {$omega * $drive}]] $across] \
                [list 0.0 [expr {$omega * ([dict get $op cbc] + [dict get $op cj])}]]]
            set gnd_sd [punvar::complex::mul [list 0.0 [expr {$omega * $drive}]] $tune]
            set gate_rf [punvar::complex::sub \
                [punvar::complex::mul [list 0.0 [expr {$omega * $drive}]] $across] \
                [punvar::complex::mul [list 0.0 [expr {$omega * $cgb}]] $tune]]
            set gate_gnd [punvar::complex::mul [list 0.0 [expr {-$omega * ($drive + $cgb)}]] $tune]
            set body [punvar::complex::add \
                [list 0.0 [expr {$omega * ([dict get $op cbc] + [dict get $op cj])}]] \
                [punvar::complex::mul [list 0.0 [expr {2 * $omega * $cgb}]] $tune]]
        }
        pair_p {
            # gates at rf and gnd; drains, sources and well on tune
            set side [expr {$drive + $cgb}]
            set tune [punvar::complex::div [list 0.0 [expr {$omega * $side}]] \
                [list [lindex $bias 0] [expr {2 * $omega * $side}]]]
            set across [punvar::complex::sub {1.0 0.0} $tune]
            set port [punvar::complex::mul [list 0.0 [expr {$omega * $side}]] $across]
            set gnd_sd [punvar::complex::mul [list 0.0 [expr {$omega * $side}]] $tune]
            set gate_rf $port
            set gate_gnd $gnd_sd
            # The bodies are the tune well. The extracted test design
            # moves by 0.04 dB of loss variation at tt and sf_cold when
            # every body is tied to its drain (Device forms, The drawn
            # test designs), so the well's resistance is left out of
            # pair_p.
            set body {0.0 0.0}
        }
        single_n {
            lassign [single_cell $form $op $omega $share $bypass] tune port gate_rf junction
            set across [punvar::complex::sub {1.0 0.0} $tune]
            set gnd_sd [punvar::complex::mul $bypass $tune]
            set gate_gnd {0.0 0.0}
            set body [punvar::complex::add $junction \
                [punvar::complex::mul [list 0.0 [expr {$omega * $cgb}]] $tune]]
        }
        single_p {
            lassign [single_cell $form $op $omega $share $bypass] tune port
            set across [punvar::complex::sub {1.0 0.0} $tune]
            set gnd_sd $port
            set gate_rf {0.0 0.0}
            set gate_gnd {0.0 0.0}
            # the gate-to-body share of the gate current reaches tune
            # through the well
            set body [punvar::complex::scale $port [expr {$cgb / [dict get $op cgt]}]]
        }
        default {
            error "the floorplan model has no form $form"
        }
    }

    set ratios [dict create]
    foreach {name current} [list rf $port gnd $gnd_sd body $body] {
        set ratio [punvar::complex::div $current $port]
        dict set ratios $name [punvar::complex::mul $ratio $ratio]
    }
    # a resistance shared by the gnd drain and source and the bodies adds
    # twice the product of their ratios as well
    dict set ratios shared [punvar::complex::scale [punvar::complex::mul \
        [punvar::complex::div $gnd_sd $port] [punvar::complex::div $body $port]] 2.0]
    set rf_gate [punvar::complex::div $gate_rf $port]
    set gnd_gate [punvar::complex::div $gate_gnd $port]
    # a pair's gate path is the poly of both fingers, half of it on each
    # finger's current; a single's is its finger's alone
    set half [expr {[string match single_* $form] ? 1.0 : 0.5}]
    dict set ratios gate [punvar::complex::scale [punvar::complex::add \
        [punvar::complex::mul $rf_gate $rf_gate] [punvar::complex::mul $gnd_gate $gnd_gate]] $half]
    dict set ratios rf_tune [punvar::complex::mul $across $across]
    dict set ratios tune_gnd [punvar::complex::mul $tune $tune]
    return $ratios
}

# The quasi-static cell of a single with the given bypass, rf at 1 V and
# gnd and ctl at 0, solved by hand because the search asks for it at every
# point: {tune port gate junction}, the voltage at tune, the admittance
# from rf, the current through the gate and, in single_n, the current
# into the junctions at rf.
proc punvar::predict::single_cell {form op omega share bypass} {
    set cgb [dict get $op cgb]
    set drive [expr {[dict get $op cgt] - $cgb}]
    set rest [punvar::complex::add [list [expr {1.0 / $share}] 0.0] $bypass]
    switch -- $form {
        single_n {
            set y_drive [list 0.0 [expr {$omega * $drive}]]
            set tune [punvar::complex::div $y_drive \
                [punvar::complex::add $rest [list 0.0 [expr {$omega * ($drive + $cgb)}]]]]
            set gate [punvar::complex::mul $y_drive [punvar::complex::sub {1.0 0.0} $tune]]
            set junction [list 0.0 [expr {$omega * ([dict get $op cbc] + [dict get $op cj])}]]
            return [list $tune [punvar::complex::add $gate $junction] $gate $junction]
        }
        single_p {
            set y_side [list 0.0 [expr {$omega * ($drive + $cgb)}]]
            set tune [punvar::complex::div $y_side [punvar::complex::add $rest $y_side]]
            set port [punvar::complex::mul $y_side [punvar::complex::sub {1.0 0.0} $tune]]
            return [list $tune $port $port {0.0 0.0}]
        }
    }
    error "the cell is solved by hand for the singles, not $form"
}

# The kit impedance of one cell and its wiring ratios at every grid point
# of one geometry and corner: a list of {vctl z ratios cj}, the ratios as
# the real and imaginary parts of rf, gnd, gate, body, shared, rf_tune and
# tune_gnd in that order. A single's cell is closed by the given bypass, a
# complex admittance per cell, or by its fit's reference bypass.
proc punvar::predict::terms {form_fit device_fit w l corner {bypass ""}} {
    return [terms_of [points $form_fit $device_fit $w $l $corner] $bypass]
}

# What terms needs of every grid point, whatever the bypass: a dictionary
# of the form, omega, the bias share, the reference bypass ("" for a pair)
# and the points {vctl cell op}, where cell is the impedance of a pair's
# cell or the y parameters of a single's two-port.
proc punvar::predict::points {form_fit device_fit w l corner} {
    set form [dict get $form_fit form]
    if {[dict get $form_fit device] ne [dict get $device_fit device]} {
        error "form $form is made of [dict get $form_fit device], not [dict get $device_fit device]"
    }
    set omega [punvar::fits::omega $form_fit]
    set share [punvar::fits::share_of $form_fit $corner]
    set reference [punvar::fits::bypass_y $form_fit $w $l $corner]
    set points {}
    foreach vctl [dict get $form_fit grid] {
        set op [punvar::fits::op_at $device_fit $w $l $corner $vctl]
        if {$reference eq ""} {
            set cell [punvar::fits::impedance $form_fit $w $l $corner $vctl]
        } else {
            set cell [punvar::fits::ports $form_fit $w $l $corner $vctl]
        }
        lappend points [list $vctl $cell $op]
    }
    return [dict create form $form omega $omega share $share reference $reference \
        w $w l $l points $points]
}

proc punvar::predict::terms_of {data {bypass ""}} {
    foreach key {form omega share reference w l points} {
        set $key [dict get $data $key]
    }
    if {$reference eq "" && $bypass ne ""} {
        error "form $form has no bypass"
    }
    if {$bypass eq ""} {
        set bypass $reference
    }
    set terms {}
    foreach point $points {
        lassign $point vctl cell op
        if {$reference eq ""} {
            set z $cell
        } else {
            set z [punvar::complex::div {1.0 0.0} [punvar::fits::port_y $cell $share $bypass]]
        }
        set ratios [cell_ratios $form $op $omega $share $bypass]
        set flat {}
        foreach name {rf gnd gate body shared rf_tune tune_gnd} {
            lappend flat {*}[dict get $ratios $name]
        }
        lappend terms [list $vctl $z $flat [dict get $op cj]]
    }
    return $terms
}

# The junction of a design's rf finger against that of the characterised
# array. A strip has one more source or drain region than gates, so the
# share of a finger grows with the rows and falls with the count.
proc punvar::predict::junction_scale {design} {
    set array $punvar::characterise::array
    set drawn [punvar::geometry::junctions $design]
    set reference [punvar::geometry::junctions [dict merge $design $array]]
    return [expr {[dict get $drawn ad] / [dict get $reference ad]}]
}

# The admittance of count cells with their wiring, without Rp and the
# shunt capacitance at rf: rows of {vctl g b}. wiring holds the per-pair
# resistances rf, gnd, gate, body and shared in ohm, and the capacitances
# rf_gnd, rf_tune and tune_gnd of the whole array in farads.
proc punvar::predict::admittances {terms count wiring omega {scale 1.0}} {
    set r_rf [dict get $wiring rf]
    set r_gnd [dict get $wiring gnd]
    set r_gate [dict get $wiring gate]
    set r_body [dict get $wiring body]
    set r_shared [dict get $wiring shared]
    set b_rt [expr {$omega * [dict get $wiring rf_tune] / $count}]
    set b_tg [expr {$omega * [dict get $wiring tune_gnd] / $count}]
    set rows {}
    foreach term $terms {
        lassign $term vctl z ratios cj
        lassign $z zr zi
        lassign $ratios ar ai br bi cr ci dr di hr hi er ei fr fi
        # series wiring on the cell, then its shunt capacitances
        set zr [expr {$zr + $r_rf * $ar + $r_gnd * $br + $r_gate * $cr + $r_body * $dr + $r_shared * $hr}]
        set zi [expr {$zi + $r_rf * $ai + $r_gnd * $bi + $r_gate * $ci + $r_body * $di + $r_shared * $hi}]
        set m [expr {$zr * $zr + $zi * $zi}]
        set yr [expr {$zr / $m - $b_rt * $ei - $b_tg * $fi}]
        set yi [expr {-$zi / $m + $b_rt * $er + $b_tg * $fr + $omega * $cj * ($scale - 1.0)}]
        lappend rows [list $vctl [expr {$yr * $count}] [expr {$yi * $count}]]
    }
    return $rows
}

# The Gamma table of count cells with their wiring, Rp, the wiring's
# capacitance at rf and the bench load: rows of {vctl re im}.
proc punvar::predict::gamma {terms count wiring rp omega {scale 1.0}} {
    variable z0
    variable load_f
    set g_shunt [expr {1.0 / $rp}]
    set b_shunt [expr {$omega * ([dict get $wiring rf_gnd] + $load_f)}]
    set table {}
    foreach row [admittances $terms $count $wiring $omega $scale] {
        lassign $row vctl yr yi
        set yr [expr {($yr + $g_shunt) * $z0}]
        set yi [expr {($yi + $b_shunt) * $z0}]
        # Gamma = (1 - z0 Y) / (1 + z0 Y)
        set nr [expr {1.0 - $yr}]
        set ni [expr {-$yi}]
        set dr [expr {1.0 + $yr}]
        set di $yi
        set m [expr {$dr * $dr + $di * $di}]
        lappend table [list $vctl [expr {($nr * $dr + $ni * $di) / $m}] [expr {($ni * $dr - $nr * $di) / $m}]]
    }
    return $table
}

# The whole wiring of a pair array per pair, from the floorplan model
proc punvar::predict::wiring {design} {
    variable body_ohm
    variable wiring_memo
    # the search asks for the same floorplan at every Rp it tries
    if {[info exists wiring_memo($design)]} {
        return $wiring_memo($design)
    }
    set fingers [dict get $design fingers]
    set wiring [punvar::floorplan::wiring $design]
    # single_p's bodies return through the n-well, the nFET forms' through
    # the substrate; pair_p carries no body ratio
    if {[dict get $design form] eq "single_p"} {
        dict set wiring body [punvar::floorplan::well_ohm $design]
    } else {
        dict set wiring body [expr {$fingers * $body_ohm}]
    }
    dict for {name value} [punvar::capacitance::capacitances $design] {
        dict set wiring $name $value
    }
    set wiring_memo($design) $wiring
    return $wiring
}

# Rp of a res_high_po width at one corner, in ohm, from the three lengths
# of the table as R = a + b l + c / l; the last term carries the kit's
# voltage coefficient of the heads, which scales with 1/l.
proc punvar::predict::rp_ohm {table w l corner} {
    set w [format %g $w]
    if {![dict exists $table cells $w]} {
        error "the Rp table has no width $w"
    }
    set points {}
    dict for {length by_corner} [dict get $table cells $w] {
        if {![dict exists $by_corner $corner]} {
            error "the Rp table has no corner $corner"
        }
        lappend points $length [dict get $by_corner $corner]
    }
    if {[llength $points] != 6} {
        error "the Rp table has [expr {[llength $points] / 2}] lengths of width $w, not 3"
    }
    lassign $points l1 r1 l2 r2 l3 r3
    set matrix {}
    foreach length [list $l1 $l2 $l3] {
        lappend matrix [list {1.0 0.0} [list $length 0.0] [list [expr {1.0 / $length}] 0.0]]
    }
    if {[catch {punvar::complex::solve $matrix [list [list $r1 0.0] [list $r2 0.0] [list $r3 0.0]]} solution]} {
        error "the Rp table's lengths of width $w give no fit"
    }
    lassign [lmap value $solution {lindex $value 0}] a b c
    if {$l <= 0} {
        error "Rp length $l must be positive"
    }
    return [expr {$a + $b * $l + $c / $l}]
}

# The bypass of one finger of a single design at a corner: its MIM's
# admittance over the fingers. "" for a pair.
proc punvar::predict::bypass_of {design form_fit corner} {
    if {![string match single_* [dict get $design form]]} {
        return ""
    }
    if {![dict exists $form_fit mim]} {
        error "[dict get $design form] is read without the bypass MIM table"
    }
    set y [punvar::fits::mim_y [dict get $form_fit mim] [dict get $design mim_w] [dict get $design mim_l] \
        $corner [punvar::fits::omega $form_fit]]
    return [punvar::complex::scale $y [expr {1.0 / [dict get $design fingers]}]]
}

# The predicted rf figures of a design at the named corners, with the Rp
# of the design unless rp_l is given
proc punvar::predict::design_figures {design fits corners {rp_l ""} {wiring ""}} {
    set form_fit [dict get $fits form]
    if {[dict get $form_fit form] ne [dict get $design form]} {
        error "the fits are of [dict get $form_fit form], the design is [dict get $design form]"
    }
    if {$rp_l eq ""} {
        set rp_l [dict get $design rp_l]
    }
    if {$wiring eq ""} {
        set wiring [wiring $design]
    }
    set scale [junction_scale $design]
    set omega [punvar::fits::omega $form_fit]
    set figures [dict create]
    foreach corner $corners {
        set terms [terms $form_fit [dict get $fits device] \
            [dict get $design w] [dict get $design l] $corner \
            [bypass_of $design $form_fit $corner]]
        set rp [rp_ohm [dict get $fits resistor] [dict get $design rp_w] $rp_l $corner]
        set table [gamma $terms [dict get $design fingers] $wiring $rp $omega $scale]
        dict set figures $corner [punvar::figures::figures $table]
    }
    return $figures
}
