namespace eval punvar::size {
    # the checkout, whose bin/punvar runs the parallel parts of the search
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable forms {pair_n pair_p single_n single_p}
    # the forms that layout/phase_term.tcl draws
    variable drawable {pair_n pair_p single_n single_p}
    # A single's bypass as a multiple of its fingers' oxide capacitance
    # (the characterisation's thick-oxide value). A larger bypass keeps
    # more of the ratio and costs MIM area. While the winner sits at the
    # least ratio searched, the singles are searched again at two thirds
    # of it, down to the floor.
    variable bypass_ratios {0.5 0.75 1 1.5 2 3 4.5}
    variable ratio_floor 0.1
    variable lengths {0.5 0.75 1 1.25 1.5 2}
    variable widths {2 3 5 7}
    # every candidate has this many strips of a side, or of its one device
    # in a single, so counts go in steps of it
    variable row_count 4
    variable most_fingers 400
    # Rp tried around Eq. (7) inside the search, as factors
    variable rp_factors {1.0 0.85 1.2 0.7 1.45}
    # the kit's fixed res_high_po widths, and the length grid of the trim
    variable rp_widths {0.35 0.69 1.41 2.85 5.73}
    variable rp_step 0.01
    variable rp_shortest 0.5
    # the reference Rp whose corner spread scales an Rp value of the search
    variable rp_reference {1.41 3}
    # The bias resistor of every candidate, 31 kohm. The pair_n rows of the
    # trade table that meet the rows reach at most 344 ohm of series
    # reactance on the kit fits (W 5 um, L 2 um, 40 fingers, ff_cold, 0 V),
    # so it is over 90 times that.
    variable bias {rbias_model sky130_fd_pr__res_xhigh_po_0p69 rbias_w 0.69 rbias_l 10.0}

    namespace export bisect peak choose run
}

# The smallest integer in low..high for which test is true, where test is
# false below some point and true from it on. Returns "" if test fails at
# high.
proc punvar::size::bisect {low high test} {
    if {$low > $high || ![{*}$test $high]} {
        return ""
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$test $middle]} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    return $low
}

# The integer in low..high where a function that rises and then falls is
# greatest, by ternary search; the lower one wins a tie.
proc punvar::size::peak {low high value} {
    while {$high - $low > 2} {
        set one [expr {$low + ($high - $low) / 3}]
        set two [expr {$high - ($high - $low) / 3}]
        if {[{*}$value $one] < [{*}$value $two]} {
            set low [expr {$one + 1}]
        } else {
            set high $two
        }
    }
    set best $low
    set best_value [{*}$value $low]
    for {set k [expr {$low + 1}]} {$k <= $high} {incr k} {
        set v [{*}$value $k]
        if {$v > $best_value} {
            set best $k
            set best_value $v
        }
    }
    return $best
}

# The binding rf rows of the limits with their guard bands: a list of
# {figure bound limit} with bound min or max.
proc punvar::size::rows {specs margins} {
    set rows {}
    foreach spec [punvar::corners::binding_rf $specs] {
        set figure [lindex [split [dict get $spec figure] .] end]
        if {![dict exists $margins $figure]} {
            error "the margins have no guard band for $figure"
        }
        set band [dict get $margins $figure]
        foreach bound {min max} {
            if {[dict exists $spec $bound]} {
                set limit [dict get $spec $bound]
                set guarded [expr {$bound eq "min" ? $limit + $band : $limit - $band}]
                lappend rows [list $figure $bound $guarded $limit]
            }
        }
    }
    return $rows
}

# the area limit of the specification, in um2
proc punvar::size::area_limit {specs} {
    foreach spec $specs {
        if {[dict get $spec figure] eq "phase_term.area_um2"} {
            return [dict get $spec max]
        }
    }
    error "the limits have no area row"
}

# Whether figures at every corner meet every guarded row
proc punvar::size::meets {figures rows} {
    dict for {corner values} $figures {
        foreach row $rows {
            lassign $row figure bound guarded
            set value [dict get $values $figure]
            if {($bound eq "min" && $value < $guarded) || ($bound eq "max" && $value > $guarded)} {
                return 0
            }
        }
    }
    return 1
}

# A candidate design of the search: the base design with the form's
# device, the geometry and the count, and for a single its MIM over the
# array, as long as the bypass of the state needs at the typical corner
proc punvar::size::candidate {base state fingers} {
    variable row_count
    set form [dict get $state form]
    set device [expr {[string match *_n $form] ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set design [dict replace $base form $form device $device w [dict get $state w] l [dict get $state l] \
        fingers $fingers rows $row_count]
    if {[string match single_* $form]} {
        set mim_w [punvar::floorplan::mim_width $design]
        set mim_l [mim_length [dict get $state mim] $mim_w [expr {$fingers * [dict get $state bypass_f]}]]
        set design [dict replace $design mim_w $mim_w mim_l $mim_l]
    }
    return $design
}

# The length of a MIM of width w that holds at least farads at tt, on the
# 0.01 um grid and no shorter than the least MIM side. The capacitance is
# linear in the length at a fixed width.
proc punvar::size::mim_length {table w farads} {
    set least $punvar::floorplan::mim_least
    if {$w < $least} {
        error "a MIM width of $w um is under the least side of $least um"
    }
    lassign [punvar::fits::mim_rc $table $w 1.0 tt] - one
    lassign [punvar::fits::mim_rc $table $w 2.0 tt] - two
    set length [expr {1.0 + ($farads - $one) / ($two - $one)}]
    return [format %.2f [expr {max($least, ceil($length * 100.0 - 1e-6) / 100.0)}]]
}

# The state of one geometry's search: its cell terms at every corner and
# the Rp spread over the corners. A single's state has its bypass ratio,
# the bypass per finger at tt (bypass_f) and the MIM table; the bypass of
# a finger at each corner is a share of a large square MIM, scaled to it.
proc punvar::size::setup {fits nqs_fits form w l corners {ratio ""}} {
    variable rp_reference
    set form_fit [dict get $fits $form form]
    set omega [punvar::fits::omega $form_fit]
    set state [dict create form $form w $w l $l omega $omega bypass_ratio $ratio]
    set bypass [dict create]
    if {[string match single_* $form]} {
        if {$ratio eq ""} {
            error "a single's search needs its bypass ratio"
        }
        set table [dict get $form_fit mim]
        set farads [expr {$ratio * $punvar::characterise::oxide_ff_um2 * $w * $l * 1e-15}]
        dict set state bypass_f $farads
        dict set state mim $table
        set side [lindex [punvar::fits::squares $table tt] end 0]
        lassign [punvar::fits::mim_rc $table $side $side tt] - reference
        foreach corner [lsort -unique [concat $corners $punvar::corners::nqs]] {
            dict set bypass $corner [punvar::complex::scale \
                [punvar::fits::mim_y $table $side $side $corner $omega] [expr {$farads / $reference}]]
        }
    }
    # the points of a geometry serve every bypass ratio of its searches
    foreach {key kind names} [list terms $fits $corners nqs $nqs_fits $punvar::corners::nqs] {
        foreach corner $names {
            set memo [list $key $form $w $l $corner]
            if {![info exists ::punvar::size::points_memo($memo)]} {
                set ::punvar::size::points_memo($memo) [punvar::predict::points [dict get $kind $form form] \
                    [dict get $kind $form device] $w $l $corner]
            }
            dict set state $key $corner [punvar::predict::terms_of $::punvar::size::points_memo($memo) \
                [expr {[dict exists $bypass $corner] ? [dict get $bypass $corner] : ""}]]
        }
    }
    lassign $rp_reference rp_w rp_l
    set table [dict get $fits resistor]
    set typical [punvar::predict::rp_ohm $table $rp_w $rp_l tt]
    foreach corner $corners {
        dict set state spread $corner [expr {[punvar::predict::rp_ohm $table $rp_w $rp_l $corner] / $typical}]
    }
    return $state
}

# Figures of a candidate at the corners of terms. rp is either a typical
# value in ohm, spread over the corners as the reference resistor, or a
# dictionary of values per corner.
proc punvar::size::figures {state design terms rp} {
    set wiring [punvar::predict::wiring $design]
    set scale [punvar::predict::junction_scale $design]
    set figures [dict create]
    dict for {corner corner_terms} $terms {
        if {[llength $rp] == 1} {
            set ohm [expr {$rp * [dict get $state spread $corner]}]
        } else {
            set ohm [dict get $rp $corner]
        }
        set table [punvar::predict::gamma $corner_terms [dict get $design fingers] $wiring $ohm \
            [dict get $state omega] $scale]
        dict set figures $corner [punvar::figures::binding $table]
    }
    return $figures
}

# Eq. (7) on the series loss of the whole candidate: the mean over the
# grid at tt of the real part of its varactor branch, wiring included,
# without Rp and the shunt capacitance at rf
proc punvar::size::eq7_rp {state design {wiring ""}} {
    if {$wiring eq ""} {
        set wiring [punvar::predict::wiring $design]
    }
    set scale [punvar::predict::junction_scale $design]
    set rows [punvar::predict::admittances [dict get $state terms tt] [dict get $design fingers] \
        $wiring [dict get $state omega] $scale]
    set sum 0.0
    foreach row $rows {
        lassign $row vctl g b
        set sum [expr {$sum + $g / ($g * $g + $b * $b)}]
    }
    set rs [expr {$sum / [llength $rows]}]
    return [list $rs [punvar::rtps::optimum_rp $rs $punvar::predict::z0]]
}

# Evaluates a count: the Rp of Eq. (7) and then the factors around it,
# nearest first, keeping the first Rp that meets every row, or else the
# one with the least worst loss variation. Returns a dictionary of the
# count's result.
proc punvar::size::evaluate {state base rows count} {
    variable rp_factors
    set design [candidate $base $state $count]
    lassign [eq7_rp $state $design] rs rp0
    set best ""
    foreach factor $rp_factors {
        set rp [expr {$rp0 * $factor}]
        set figures [figures $state $design [dict get $state terms] $rp]
        set ok [meets $figures $rows]
        set lv [punvar::figures::worst $figures loss_variation_db max]
        if {$best eq "" || ($ok && ![dict get $best meets]) || \
                ($ok == [dict get $best meets] && $lv < [dict get $best lv])} {
            set best [dict create count $count rs $rs rp0 $rp0 rp $rp meets $ok lv $lv figures $figures]
        }
        if {$ok} {
            break
        }
    }
    return $best
}

# the worst-corner phase range of a count at the Rp of Eq. (7)
proc punvar::size::phase_of {state base count} {
    set design [candidate $base $state $count]
    lassign [eq7_rp $state $design] rs rp0
    return [punvar::figures::worst [figures $state $design [dict get $state terms] $rp0] phase_range_deg min]
}

proc punvar::size::cached {cache key script} {
    upvar #0 $cache memo
    if {![info exists memo($key)]} {
        set memo($key) [uplevel 1 $script]
    }
    return $memo($key)
}

# The search of one geometry. Returns a dictionary: count (the smallest
# that meets every row, or the one with the best worst-corner phase range
# where none does), meets, rp, figures, area and gate area.
proc punvar::size::search {state base rows area_limit} {
    variable most_fingers
    set step $punvar::size::row_count
    set most [expr {$most_fingers / $step}]
    array unset ::punvar::size::phase_memo
    array unset ::punvar::size::result_memo
    set phase [list apply {{state base step units} {
        punvar::size::cached ::punvar::size::phase_memo $units \
            [list punvar::size::phase_of $state $base [expr {$units * $step}]]
    }} $state $base $step]
    set top [peak 1 $most $phase]
    set phase_row [lsearch -inline -index 0 $rows phase_range_deg]
    set guarded [lindex $phase_row 2]
    set full [list apply {{state base rows step area_limit units} {
        set result [punvar::size::cached ::punvar::size::result_memo $units \
            [list punvar::size::evaluate $state $base $rows [expr {$units * $step}]]]
        set design [punvar::size::candidate $base $state [expr {$units * $step}]]
        return [expr {[dict get $result meets] && [punvar::floorplan::area $design] <= $area_limit}]
    }} $state $base $rows $step $area_limit]
    set units ""
    if {[{*}$phase $top] >= $guarded} {
        set first [bisect 1 $top [list apply {{phase guarded units} {
            expr {[{*}$phase $units] >= $guarded}
        }} $phase $guarded]]
        set units [bisect $first $top $full]
    }
    set meets [expr {$units ne ""}]
    if {!$meets} {
        set units $top
    }
    set count [expr {$units * $step}]
    set result [evaluate $state $base $rows $count]
    set design [candidate $base $state $count]
    dict set result meets $meets
    dict set result area [punvar::floorplan::area $design]
    set devices [expr {[string match single_* [dict get $state form]] ? 1.0 : 2.0}]
    dict set result gate_area [expr {$devices * $count * [dict get $state w] * [dict get $state l]}]
    dict set result nqs [figures $state $design [dict get $state nqs] [dict get $result rp]]
    dict set result form [dict get $state form]
    dict set result w [dict get $state w]
    dict set result l [dict get $state l]
    dict set result bypass_ratio [dict get $state bypass_ratio]
    dict set result design $design
    return $result
}

# the worst NQS loss variation of a result
proc punvar::size::nqs_lv {result} {
    return [punvar::figures::worst [dict get $result nqs] loss_variation_db max]
}

# The winner among the results that meet the rows: the least block area,
# the bounding box of the floorplan with Rp, and the smaller NQS loss
# variation on a tie. "" if none meets.
proc punvar::size::choose {results} {
    set best ""
    foreach result $results {
        if {![dict get $result meets]} {
            continue
        }
        if {$best eq ""} {
            set best $result
            continue
        }
        set area [dict get $result area]
        set best_area [dict get $best area]
        if {$area < $best_area - 1e-6 || \
                (abs($area - $best_area) <= 1e-6 && [nqs_lv $result] < [nqs_lv $best])} {
            set best $result
        }
    }
    return $best
}

# The NQS rows that a result meets with the guard bands of their kit rows,
# as rows of the form that meets takes
proc punvar::size::nqs_kept {result rows} {
    set kept {}
    foreach row $rows {
        if {[lindex $row 0] in $punvar::corners::nqs_figures && [meets [dict get $result nqs] [list $row]]} {
            lappend kept $row
        }
    }
    return $kept
}

# The longest Rp that fits under the lowest bus, from the gnd strap to the
# foot of the rf strap
proc punvar::size::longest_rp {design} {
    set place [punvar::floorplan::place $design]
    set head $punvar::floorplan::head_length
    set room [expr {[dict get $place rf_x] + $punvar::floorplan::strap_width - 0.5 \
        - [dict get $place gnd_x] - 2 * $head + 0.16}]
    return [expr {floor($room * 100.0) / 100.0}]
}

# Lengths of one width whose typical Rp lies within a factor of three of
# Eq. (7), 40 of them spaced evenly in resistance on the 0.01 um grid
proc punvar::size::lengths {table rp_w rp0 shortest longest} {
    set low [punvar::predict::rp_ohm $table $rp_w $shortest tt]
    set high [punvar::predict::rp_ohm $table $rp_w $longest tt]
    set from [expr {max($rp0 / 3.0, $low)}]
    set to [expr {min($rp0 * 3.0, $high)}]
    if {$from > $to} {
        return {}
    }
    # the body part of Rp grows linearly with the length
    set per_um [expr {($high - $low) / ($longest - $shortest)}]
    set lengths {}
    for {set i 0} {$i < 40} {incr i} {
        set ohm [expr {$from * ($to / $from) ** ($i / 39.0)}]
        set length [expr {$shortest + ($ohm - $low) / $per_um}]
        set length [format %.2f [expr {min(max($length, $shortest), $longest)}]]
        if {$length ni $lengths} {
            lappend lengths $length
        }
    }
    return $lengths
}

# Whether the trim may take an Rp: its kit figures meet every row and its
# NQS figures every kept row, both with the guard bands
proc punvar::size::admits {kit nqs rows kept} {
    return [expr {[meets $kit $rows] && [meets $nqs $kept]}]
}

# Rp of the winner over the kit's widths and lengths: the least worst NQS
# loss variation while the kit figures meet every row and the NQS figures
# every row of kept, both with the guard bands. A coarse pass is refined on
# the 0.01 um grid around the best of each width.
proc punvar::size::trim {state base rows result fits {kept {}}} {
    variable rp_widths
    variable rp_step
    variable rp_shortest
    set table [dict get $fits resistor]
    set design [candidate $base $state [dict get $result count]]
    set longest [longest_rp $design]
    set best ""
    foreach rp_w $rp_widths {
        set score [list apply {{state design rows kept table rp_w length} {
            set rp [dict create]
            dict for {corner -} [dict get $state terms] {
                dict set rp $corner [punvar::predict::rp_ohm $table $rp_w $length $corner]
            }
            set kit [punvar::size::figures $state $design [dict get $state terms] $rp]
            set nqs [punvar::size::figures $state $design [dict get $state nqs] $rp]
            if {![punvar::size::admits $kit $nqs $rows $kept]} {
                return ""
            }
            return [list [punvar::figures::worst $nqs loss_variation_db max] $kit $nqs $rp]
        }} $state $design $rows $kept $table $rp_w]
        set coarse ""
        foreach length [lengths $table $rp_w [dict get $result rp0] $rp_shortest $longest] {
            set value [{*}$score $length]
            if {$value ne "" && ($coarse eq "" || [lindex $value 0] < [lindex $coarse 1 0])} {
                set coarse [list $length $value]
            }
        }
        if {$coarse eq ""} {
            continue
        }
        set centre [lindex $coarse 0]
        set found $coarse
        for {set i -9} {$i <= 9} {incr i} {
            set length [format %.2f [expr {$centre + $i * $rp_step}]]
            if {$length < $rp_shortest || $length > $longest} {
                continue
            }
            set value [{*}$score $length]
            if {$value ne "" && [lindex $value 0] < [lindex $found 1 0]} {
                set found [list $length $value]
            }
        }
        lassign $found length value
        if {$best eq "" || [lindex $value 0] < [dict get $best nqs_lv]} {
            set best [dict create rp_w $rp_w rp_l $length nqs_lv [lindex $value 0] \
                figures [lindex $value 1] nqs [lindex $value 2] rp [lindex $value 3]]
        }
    }
    if {$best eq ""} {
        error "no res_high_po width and length lets the winner meet every kit row and the NQS rows its Eq. (7) Rp meets"
    }
    return $best
}

proc punvar::size::suffix {rp_w} {
    return [string map {. p} [format %.2f $rp_w]]
}

# The design file of a result with its trimmed Rp. nqs_kept names the NQS
# rows that the trim held, which make restored holds on the restored
# netlist.
proc punvar::size::design_text {result rp kept} {
    set design [dict get $result design]
    dict set design rp_model sky130_fd_pr__res_high_po_[suffix [dict get $rp rp_w]]
    dict set design rp_w [dict get $rp rp_w]
    dict set design rp_l [dict get $rp rp_l]
    dict set design nqs_kept [lmap row $kept {lindex $row 0}]
    set lines [list "# generated by punvar size from the kit fits and the floorplan model, do not edit" "set design \{"]
    set keys {form device w l fingers rows rp_model rp_w rp_l rbias_model rbias_w rbias_l nqs_kept}
    if {[string match single_* [dict get $design form]]} {
        lappend keys mim_model mim_w mim_l
        dict set design mim_model $punvar::characterise::bypass_model
    }
    foreach key $keys {
        lappend lines "    $key [list [dict get $design $key]]"
    }
    lappend lines "\}"
    return [list "[join $lines \n]\n" $design]
}

proc punvar::size::cell {value format} {
    return [format $format $value]
}

# The trade table: one row a form, gate length and finger width, with the
# count that meets every row or, marked failing, the count with the best
# worst-corner phase range
proc punvar::size::trade_table {results} {
    set nqs_corners $punvar::corners::nqs
    set header {form L W count bypass meets area "gate area" "phase kit" "lv kit" "mean kit" "phase nqs"}
    foreach corner $nqs_corners {
        lappend header "lv nqs $corner"
    }
    foreach corner $nqs_corners {
        lappend header "mean nqs $corner"
    }
    set rows [list $header]
    foreach result $results {
        set row [list [dict get $result form] [dict get $result l] [dict get $result w] \
            [dict get $result count] \
            [expr {[dict get $result bypass_ratio] eq "" ? "-" : [dict get $result bypass_ratio]}] \
            [expr {[dict get $result meets] ? "yes" : "FAILS"}] \
            [format %.0f [dict get $result area]] [format %.0f [dict get $result gate_area]] \
            [format %.2f [punvar::figures::worst [dict get $result figures] phase_range_deg min]] \
            [format %.3f [punvar::figures::worst [dict get $result figures] loss_variation_db max]] \
            [format %.3f [punvar::figures::worst [dict get $result figures] loss_mean_db max]] \
            [format %.2f [punvar::figures::worst [dict get $result nqs] phase_range_deg min]]]
        foreach corner $nqs_corners {
            lappend row [format %.3f [dict get $result nqs $corner loss_variation_db]]
        }
        foreach corner $nqs_corners {
            lappend row [format %.3f [dict get $result nqs $corner loss_mean_db]]
        }
        lappend rows $row
    }
    return [punvar::figures::rst_table $rows]
}

# The comparison of the forms by gate length, each row the least block
# over the widths and bypass ratios, or the best failing candidate
proc punvar::size::length_table {results} {
    set nqs_corners $punvar::corners::nqs
    set header {form L W count bypass meets "area um2" "gate um2" "phase kit" "at" "lv kit" "at" "mean kit" "at"}
    foreach corner $nqs_corners {
        lappend header "lv nqs $corner"
    }
    foreach corner $nqs_corners {
        lappend header "mean nqs $corner"
    }
    set rows [list $header]
    foreach result [grouped $results {form l}] {
        set figures [dict get $result figures]
        set row [list [dict get $result form] [dict get $result l] [dict get $result w] [dict get $result count] \
            [expr {[dict get $result bypass_ratio] eq "" ? "-" : [dict get $result bypass_ratio]}] \
            [expr {[dict get $result meets] ? "yes" : "FAILS"}] \
            [format %.0f [dict get $result area]] [format %.0f [dict get $result gate_area]]]
        foreach figure {phase_range_deg loss_variation_db loss_mean_db} bound {min max max} format {%.2f %.3f %.3f} {
            lassign [punvar::figures::worst_at $figures $figure $bound] value corner
            lappend row [format $format $value] $corner
        }
        foreach name {loss_variation_db loss_mean_db} {
            foreach corner $nqs_corners {
                lappend row [format %.3f [dict get $result nqs $corner $name]]
            }
        }
        lappend rows $row
    }
    return [punvar::figures::rst_table $rows]
}

# per-corner figures of a design as table rows
proc punvar::size::corner_rows {kit nqs} {
    set rows [list {corner "phase kit" "lv kit" "mean kit" "phase nqs" "lv nqs" "mean nqs"}]
    dict for {corner values} $kit {
        set row [list $corner [format %.2f [dict get $values phase_range_deg]] \
            [format %.3f [dict get $values loss_variation_db]] [format %.3f [dict get $values loss_mean_db]]]
        if {[dict exists $nqs $corner]} {
            foreach name {phase_range_deg loss_variation_db loss_mean_db} format {%.2f %.3f %.3f} {
                lappend row [format $format [dict get $nqs $corner $name]]
            }
        } else {
            lappend row - - -
        }
        lappend rows $row
    }
    return [punvar::figures::rst_table $rows]
}

# The inputs that every search shares, from the options of punvar size
proc punvar::size::context {options} {
    variable forms
    variable bias
    dict with options {}
    set specs [punvar::corners::specs $limits]
    set margins [punvar::design::margins $margins_path]
    set corners {}
    foreach corner [punvar::corners::read $limits] {
        lappend corners [dict get $corner name]
    }
    set fits [dict create]
    set nqs_fits [dict create]
    foreach form $forms {
        dict set fits $form [punvar::fits::folder $fits_folder $form]
        dict set nqs_fits $form [punvar::fits::folder [file join $fits_folder nqs] $form $fits_folder]
    }
    dict set fits resistor [dict get $fits pair_n resistor]
    return [dict create base [dict merge {rp_model sky130_fd_pr__res_high_po_1p41 rp_w 1.41 rp_l 3.0} $bias] \
        rows [rows $specs $margins] area_limit [area_limit $specs] corners $corners \
        fits $fits nqs_fits $nqs_fits]
}

# Every search of the sizing: {form l w ratio}, the ratio "" for a pair.
# With pairs 0 only the singles are searched, at the given ratios.
proc punvar::size::jobs {{single_ratios ""} {pairs 1}} {
    variable forms
    variable lengths
    variable widths
    variable bypass_ratios
    if {$single_ratios eq ""} {
        set single_ratios $bypass_ratios
    }
    set jobs {}
    foreach form $forms {
        set single [string match single_* $form]
        if {!$pairs && !$single} {
            continue
        }
        set ratios [expr {$single ? $single_ratios : {{}}}]
        foreach l $lengths {
            foreach w $widths {
                foreach ratio $ratios {
                    lappend jobs [list $form $l $w $ratio]
                }
            }
        }
    }
    return $jobs
}

proc punvar::size::state_of {context job} {
    lassign $job form l w ratio
    return [setup [dict get $context fits] [dict get $context nqs_fits] $form $w $l \
        [dict get $context corners] $ratio]
}

# the searches of a list of jobs, one result each
proc punvar::size::part {context jobs} {
    set results {}
    foreach job $jobs {
        lappend results [search [state_of $context $job] [dict get $context base] \
            [dict get $context rows] [dict get $context area_limit]]
    }
    return $results
}

# The searches shared among workers, each a punvar size-part process that
# takes every workers-th job. The results come back in the order of jobs.
proc punvar::size::parallel {options jobs workers} {
    dict with options {}
    set folder [file join $out parts]
    file delete -force $folder
    file mkdir $folder
    set command [file join $punvar::size::root bin punvar]
    # a geometry's bypass ratios go to one worker, which reuses its points
    set geometries {}
    set owner {}
    foreach job $jobs {
        set geometry [lrange $job 0 2]
        if {$geometry ni $geometries} {
            lappend geometries $geometry
        }
        lappend owner [expr {[lsearch -exact $geometries $geometry] % $workers}]
    }
    set channels {}
    for {set k 0} {$k < $workers} {incr k} {
        set mine {}
        foreach job $jobs worker $owner {
            if {$worker == $k} {
                lappend mine $job
            }
        }
        set path [file join $folder jobs$k.tcl]
        set channel [open $path w]
        puts $channel [list set jobs $mine]
        close $channel
        lappend channels [open |[list [info nameofexecutable] $command size-part --margins $margins_path \
            --fits $fits_folder --limits $limits --jobs $path --results [file join $folder results$k.tcl] 2>@1] r]
    }
    set failures {}
    set k 0
    foreach channel $channels {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            lappend failures "size worker $k: [string trim $output] $message"
        }
        incr k
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set parts {}
    for {set k 0} {$k < $workers} {incr k} {
        lappend parts [punvar::design::read_value [file join $folder results$k.tcl] "size results" results]
    }
    set results {}
    set taken [lrepeat $workers 0]
    foreach job $jobs k $owner {
        set result [lindex $parts $k [lindex $taken $k]]
        lset taken $k [expr {[lindex $taken $k] + 1}]
        if {$result eq ""} {
            error "size worker $k returned no result for $job"
        }
        lappend results $result
    }
    return $results
}

proc punvar::size::searches {options context jobs workers} {
    if {$workers > 1} {
        return [parallel $options $jobs $workers]
    }
    return [part $context $jobs]
}

# The next bypass ratio below the least of ratios, two thirds of it on the
# 0.01 grid, while the winner is a single at the least ratio and the
# floor is not passed; "" otherwise.
proc punvar::size::lower_ratio {winner ratios} {
    variable ratio_floor
    if {$winner eq "" || ![string match single_* [dict get $winner form]]} {
        return ""
    }
    set least [tcl::mathfunc::min {*}$ratios]
    if {[dict get $winner bypass_ratio] != $least} {
        return ""
    }
    set lower [format %.2f [expr {$least * 2.0 / 3.0}]]
    if {$lower < $ratio_floor - 1e-9} {
        return ""
    }
    return [format %g $lower]
}

# The result of a form and geometry over its bypass ratios: the winner
# among those that meet the rows, or the best worst-corner phase range
proc punvar::size::best_of {results} {
    set best [choose $results]
    if {$best ne ""} {
        return $best
    }
    foreach result $results {
        if {$best eq "" || [punvar::figures::worst [dict get $result figures] phase_range_deg min] \
                > [punvar::figures::worst [dict get $best figures] phase_range_deg min]} {
            set best $result
        }
    }
    return $best
}

# the results grouped by the given keys, each group by best_of
proc punvar::size::grouped {results keys} {
    set groups [dict create]
    foreach result $results {
        set key {}
        foreach name $keys {
            lappend key [dict get $result $name]
        }
        dict lappend groups $key $result
    }
    set best {}
    dict for {key members} $groups {
        lappend best [best_of $members]
    }
    return $best
}

# the results of the given forms
proc punvar::size::of_forms {results forms} {
    set kept {}
    foreach result $results {
        if {[dict get $result form] in $forms} {
            lappend kept $result
        }
    }
    return $kept
}

proc punvar::size::describe {result} {
    set design [dict get $result design]
    set text "[dict get $result form] W [dict get $result w] um, L [dict get $result l] um,\
        [dict get $result count] [expr {[string match single_* [dict get $result form]] ? "fingers" : "fingers a side"}]"
    if {[dict exists $design mim_l]} {
        append text ", bypass [dict get $result bypass_ratio] times the oxide capacitance\
            (MIM [dict get $design mim_w] by [dict get $design mim_l] um)"
    }
    return $text
}

# punvar size: every geometry of the four forms, the winner, the best form
# that the layout script draws, its Rp and the tables
proc punvar::size::run {options} {
    variable drawable
    dict with options {}
    set start [clock milliseconds]
    set context [context $options]
    set base [dict get $context base]
    set rows [dict get $context rows]
    set corners [dict get $context corners]
    set fits [dict get $context fits]

    set jobs [jobs]
    set results [searches $options $context $jobs $workers]
    set ratios $punvar::size::bypass_ratios
    while {[set lower [lower_ratio [choose $results] $ratios]] ne ""} {
        set ratios [linsert $ratios 0 $lower]
        set more [jobs [list $lower] 0]
        lappend jobs {*}$more
        lappend results {*}[searches $options $context $more $workers]
    }
    set searched [expr {([clock milliseconds] - $start) / 1000.0}]
    set geometries [grouped $results {form l w}]
    set winner [choose $results]
    if {$winner eq ""} {
        error "no candidate meets every row"
    }
    set drawn [choose [of_forms $results $drawable]]
    if {$drawn eq ""} {
        error "no candidate of a form that the layout script draws ([join $drawable {, }]) meets every row"
    }
    set state [state_of $context [list [dict get $drawn form] [dict get $drawn l] [dict get $drawn w] \
        [dict get $drawn bypass_ratio]]]
    set kept [nqs_kept $drawn $rows]
    set rp [trim $state $base $rows $drawn $fits $kept]
    lassign [design_text $drawn $rp $kept] text design

    # the candidate meeting the kit rows with the least NQS loss variation
    set quietest ""
    foreach result $results {
        if {[dict get $result meets] && ($quietest eq "" || [nqs_lv $result] < [nqs_lv $quietest])} {
            set quietest $result
        }
    }

    # the rp_quarter fault: four parallel copies of the trimmed Rp
    set quarter [dict create]
    dict for {corner value} [dict get $rp rp] {
        dict set quarter $corner [expr {$value / 4.0}]
    }
    set cut [figures $state $design [dict get $state terms] $quarter]
    set bare [dict create rf 0 gnd 0 gate 0 body 0 shared 0 rf_gnd 0 rf_tune 0 tune_gnd 0]
    lassign [eq7_rp $state $design $bare] cell_rs cell_rp
    lassign [eq7_rp $state $design] wired_rs wired_rp

    # every result, for the form comparison of punvar forms
    file mkdir [file dirname $results_path]
    set channel [open $results_path w]
    fconfigure $channel -translation lf
    puts $channel "# generated by punvar size: every search result, the bypass ratios and the corners"
    puts $channel [list set results [dict create results $results ratios $ratios corners $corners]]
    close $channel
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set nqs_names [join $punvar::corners::nqs {, }]
    set nqs_rows [list {row limit "guarded line" "Eq. (7) Rp" "trimmed Rp" "held by the trim"}]
    foreach row $rows {
        lassign $row figure bound guarded limit
        if {$figure ni $punvar::corners::nqs_figures} {
            continue
        }
        set word [expr {$bound eq "min" ? "at least" : "at most"}]
        lappend nqs_rows [list $figure "$word $limit" [format %.2f $guarded] \
            [format %.3f [punvar::figures::worst [dict get $drawn nqs] $figure $bound]] \
            [format %.3f [punvar::figures::worst [dict get $rp nqs] $figure $bound]] \
            [expr {[lsearch -index 0 $kept $figure] >= 0 ? "yes" : "no, not met before the trim"}]]
    }
    set same [expr {[describe $winner] eq [describe $drawn]}]
    set tables [list ".. generated by punvar size, do not edit" "" \
        "Trade table" "-----------" "" "Made by \`\`punvar size\`\` on the kit fits with the floorplan model." \
        "The kit figures are the worst over the locked corners ([join $corners {, }]); the NQS figures are" \
        "those of the acnqsmod = 1 fits, the phase range at worst of $nqs_names. A single's row is the best of its" \
        "bypass ratios ([join [lsort -real $ratios] {, }] times the oxide capacitance[expr {[llength $ratios] > [llength $punvar::size::bypass_ratios] ? ", the grid taken lower while the least block sat at its least ratio" : ""}])." "" \
        [trade_table $geometries] "" \
        "Design" "------" "" \
        "[describe $drawn] in [dict get $design rows] rows, Rp [dict get $design rp_model] l = [dict get $design rp_l] um,\
        bounding box [format %.0f [punvar::floorplan::area $design]] um2\
        (\`\`punvar size\`\`, kit and acnqsmod = 1 fits), the least block of the forms that the layout script draws\
        ([join $drawable {, }]):" "" \
        [corner_rows [dict get $rp figures] [dict get $rp nqs]] "" \
        "Eq. (7) on the cells alone gives Rs = [format %.3f $cell_rs] ohm and Rp = [format %.0f $cell_rp] ohm;\
        with the floorplan wiring, Rs = [format %.3f $wired_rs] ohm and Rp = [format %.0f $wired_rp] ohm\
        (tt, mean over the grid). The trim chose [format %.0f [dict get $rp rp tt]] ohm at tt." "" \
        "The NQS rows at $nqs_names, worst over those corners. The trim keeps each row that the Rp of Eq. (7)\
        meets within the guard band of its kit row:" "" [punvar::figures::rst_table $nqs_rows] "" \
        "With four parallel copies of the trimmed Rp (the rp_quarter fault) the predicted loss variation is\
        [format %.3f [punvar::figures::worst $cut loss_variation_db max]] dB at worst ([format %.3f [dict get $cut tt loss_variation_db]] dB at tt)." "" \
        "Winner over the four forms" "--------------------------" "" \
        "[describe $winner], bounding box [format %.0f [dict get $winner area]] um2 with its Rp of Eq. (7)\
        ([expr {$same ? "the design above" : "not the design above, because the layout script draws only [join $drawable {, }]"}])." "" \
        "Least NQS loss variation" "------------------------" "" \
        "Of the candidates that meet the kit rows, [describe $quietest] has the least NQS loss variation,\
        [format %.3f [nqs_lv $quietest]] dB at worst of $nqs_names, for [format %.0f [dict get $quietest gate_area]] um2\
        of gate and a bounding box of [format %.0f [dict get $quietest area]] um2."]
    file mkdir [file dirname $table_path]
    set channel [open $table_path w]
    fconfigure $channel -translation lf
    puts $channel [join $tables \n]
    close $channel

    file mkdir [file dirname $design_out]
    set channel [open $design_out w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return [dict create winner $winner drawn $drawn design $design results $results geometries $geometries \
        searched $searched seconds $seconds jobs [llength $jobs] quarter [punvar::figures::worst $cut loss_variation_db max] \
        context $context]
}
