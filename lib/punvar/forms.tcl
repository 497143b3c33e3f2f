namespace eval punvar::forms {
    # the widths of the Rp that stands for a candidate's Rp of the search,
    # narrowest first: the first that reaches the value at 0.5 um or longer
    variable rp_widths {1.41 2.85 5.73}

    namespace export physical_rp design_of lumped check
}

# The length on the 0.01 um grid of a res_high_po of width w whose typical
# value is nearest ohm, between 0.5 and 100 um
proc punvar::forms::physical_rp {table w ohm} {
    set low 0.5
    set high 100.0
    if {$ohm <= [punvar::predict::rp_ohm $table $w $low tt] || $ohm >= [punvar::predict::rp_ohm $table $w $high tt]} {
        error [format "no res_high_po of width %g between %g and %g um gives %.1f ohm" $w $low $high $ohm]
    }
    while {$high - $low > 0.001} {
        set middle [expr {($low + $high) / 2.0}]
        if {[punvar::predict::rp_ohm $table $w $middle tt] < $ohm} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set below [format %.2f [expr {floor($low * 100.0) / 100.0}]]
    set above [format %.2f [expr {$below + 0.01}]]
    if {abs([punvar::predict::rp_ohm $table $w $above tt] - $ohm) < abs([punvar::predict::rp_ohm $table $w $below tt] - $ohm)} {
        return $above
    }
    return $below
}

# The design of a search result, its Rp of the search drawn in the
# narrowest of rp_widths that reaches it
proc punvar::forms::design_of {result table} {
    variable rp_widths
    set design [dict get $result design]
    set length ""
    foreach width $rp_widths {
        if {![catch {physical_rp $table $width [dict get $result rp]} length]} {
            break
        }
        # only a width that can't reach the value passes to the next
        if {![string match "no res_high_po of width *" $length]} {
            error $length
        }
        set length ""
    }
    if {$length eq ""} {
        error [format "no res_high_po of width %s gives %.1f ohm between 0.5 and 100 um" \
            [join $rp_widths {, }] [dict get $result rp]]
    }
    set suffix [string map {. p} [format %.2f $width]]
    dict set design rp_model sky130_fd_pr__res_high_po_$suffix
    dict set design rp_w $width
    dict set design rp_l $length
    if {[string match single_* [dict get $design form]]} {
        dict set design mim_model $punvar::characterise::bypass_model
    }
    return $design
}

proc punvar::forms::resistor {name a b ohm} {
    return "$name $a $b [format %.6g [expr {max($ohm, 1e-6)}]]"
}

# A schematic netlist with the lumps of the floorplan model: each finger's
# terminals reach their nets through its share of the wiring resistance,
# as the first-order model weighs them, and the wiring capacitance sits
# between the nets. Cards are written on one line each, and comments are
# dropped.
proc punvar::forms::lumped {path design wiring} {
    set form [dict get $design form]
    set joined [lmap card [punvar::junctions::cards $path] {lindex $card 1}]
    set rf [dict get $wiring rf]
    set gnd [dict get $wiring gnd]
    set gate [dict get $wiring gate]
    set body [dict get $wiring body]
    set shared [dict get $wiring shared]
    set lines {}
    set fingers 0
    foreach line $joined {
        if {![regexp {^XM_([AB])\[(\d+)\]\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> side k d g s b rest]} {
            if {[string match .ends* $line]} {
                lappend lines "* the floorplan model's wiring capacitance" \
                    [format "C_RF_GND rf gnd %.6g" [dict get $wiring rf_gnd]] \
                    [format "C_RF_TUNE rf tune %.6g" [dict get $wiring rf_tune]] \
                    [format "C_TUNE_GND tune gnd %.6g" [dict get $wiring tune_gnd]]
            }
            lappend lines $line
            continue
        }
        incr fingers
        set name [string tolower $side]$k
        switch -- "$form $side" {
            "pair_n A" - "single_n A" {
                lappend lines "XM_$side\[$k\] d$name g$name d$name b$k $rest" \
                    [resistor R_D$name rf d$name $rf] \
                    [resistor R_G$name tune g$name [expr {$form eq "pair_n" ? $gate / 2.0 : $gate}]]
                if {$form eq "single_n"} {
                    lappend lines [resistor R_B$k b$k gnd $body]
                } else {
                    lappend lines [resistor R_B$k b$k s$k [expr {$body - $shared}]] [resistor R_S$k s$k gnd $shared]
                }
            }
            "pair_n B" {
                lappend lines "XM_B\[$k\] d$name g$name d$name b$k $rest" \
                    [resistor R_D$name d$name s$k [expr {$gnd - $shared}]] \
                    [resistor R_G$name tune g$name [expr {$gate / 2.0}]]
            }
            "pair_p A" {
                lappend lines "XM_A\[$k\] $d g$name $s $b $rest" \
                    [resistor R_G$name rf g$name [expr {$rf + $gate / 2.0}]]
            }
            "single_p A" {
                lappend lines "XM_A\[$k\] d$name g$name d$name b$name $rest" \
                    [resistor R_G$name rf g$name $rf] [resistor R_D$name tune d$name $gnd] \
                    [resistor R_B$name tune b$name $body]
            }
            "pair_p B" {
                lappend lines "XM_B\[$k\] $d g$name $s $b $rest" \
                    [resistor R_G$name gnd g$name [expr {$gnd + $gate / 2.0}]]
            }
            default {
                error "a $form netlist has no finger $line"
            }
        }
    }
    set expected [expr {[dict get $design fingers] * ([string match pair_* $form] ? 2 : 1)}]
    if {$fingers != $expected} {
        error "the $form netlist has $fingers fingers where the design has $expected"
    }
    return "[join $lines \n]\n"
}

# A design's schematic, its netlist and the netlist with the floorplan
# model's lumps, written in folder by the named command; returns the path
# of the lumped netlist
proc punvar::forms::lumped_files {root design folder command} {
    file mkdir $folder
    punvar::schematic::write $design "the search of $command" [file join $folder phase_term.sch]
    punvar::schematic::netlist $root [file join $folder phase_term.sch] [file join $folder schematic.spice]
    set path [file join $folder lumped.spice]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel "* generated by $command: the schematic netlist with the floorplan model's lumps\n"
    puts -nonewline $channel [lumped [file join $folder schematic.spice] $design [punvar::predict::wiring $design]]
    close $channel
    return $path
}

# The smallest passing candidate of each form, or where none passes the
# one with the best worst-corner phase range, its schematic netlist with
# the floorplan lumps run at every corner, and with the acnqsmod = 1 cards
# at the NQS corners, beside the prediction. Returns {rows misses
# designs}: a row per form and corner, the rows beyond the goal, and each
# form's design.
proc punvar::forms::check {options results context} {
    set goal $punvar::compare::goal
    dict with options {}
    set library [punvar::ngspice::kit_library $kit]
    set corners [punvar::corners::read $limits]
    set nqs_corners [punvar::corners::named $corners $punvar::corners::nqs]
    set names [lmap corner $corners {dict get $corner name}]
    set fits [dict get $context fits]
    set nqs_fits [dict get $context nqs_fits]
    set table [dict get $fits resistor]

    set rows {}
    set misses {}
    set designs [dict create]
    foreach form $punvar::size::forms {
        set mine [punvar::size::of_forms $results [list $form]]
        if {[llength $mine] == 0} {
            continue
        }
        set best [punvar::size::best_of $mine]
        set design [design_of $best $table]
        dict set design meets [dict get $best meets]
        dict set designs $form $design
        set folder [file join $out forms $form]
        lumped_files $root $design $folder "punvar size"

        set kit_predicted [punvar::compare::predict $design [dict get $fits $form] $names]
        set nqs_predicted [punvar::compare::predict $design [dict get $nqs_fits $form] $punvar::corners::nqs]
        set simulated [punvar::restore::simulate [file join $folder lumped.spice] $corners $nqs_corners \
            $root $runs $library $workers forms_$form rf]
        foreach {model predicted} [list kit $kit_predicted nqs $nqs_predicted] {
            dict for {corner values} $predicted {
                set row [list $form $model $corner]
                set beyond 0
                foreach figure {phase_range_deg loss_variation_db loss_mean_db} {
                    set p [dict get $values $figure]
                    set v [dict get $simulated $model $corner $figure]
                    lappend row $p $v
                    if {$model eq "kit" && abs($p - $v) > [dict get $goal $figure]} {
                        set beyond 1
                    }
                }
                lappend rows $row
                if {$beyond} {
                    lappend misses $row
                }
            }
        }
    }
    return [list $rows $misses $designs]
}

# The comparison of the forms by gate length, each row the least block
# over the widths and bypass ratios, or the best failing candidate
proc punvar::forms::length_table {results} {
    set nqs_corners $punvar::corners::nqs
    set header {form L W count bypass meets "area um2" "gate um2" "phase kit" "at" "lv kit" "at" "mean kit" "at"}
    foreach corner $nqs_corners {
        lappend header "lv nqs $corner"
    }
    foreach corner $nqs_corners {
        lappend header "mean nqs $corner"
    }
    set rows [list $header]
    foreach result [punvar::size::grouped $results {form l}] {
        set figures [dict get $result figures]
        set row [list [dict get $result form] [dict get $result l] [dict get $result w] [dict get $result count] \
            [expr {[dict get $result bypass_ratio] eq "" ? "-" : [dict get $result bypass_ratio]}] \
            [expr {[dict get $result meets] ? "yes" : "FAILS"}] \
            [format %.0f [dict get $result area]] [format %.0f [dict get $result gate_area]]]
        foreach figure {phase_range_deg loss_variation_db loss_mean_db} bound {min max max} format {%.2f %.3f %.3f} {
            lassign [punvar::size::worst_at $figures $figure $bound] value corner
            lappend row [format $format $value] $corner
        }
        foreach name {loss_variation_db loss_mean_db} {
            foreach corner $nqs_corners {
                lappend row [format %.3f [dict get $result nqs $corner $name]]
            }
        }
        lappend rows $row
    }
    return [punvar::size::rst_table $rows]
}

# the lumped schematic runs beside the predictions
proc punvar::forms::check_table {rows} {
    set table [list {form cards corner "phase pred" "phase sim" "lv pred" "lv sim" "mean pred" "mean sim"}]
    foreach row $rows {
        lassign $row form model corner
        set cells [list $form [expr {$model eq "kit" ? "kit" : "acnqsmod = 1"}] $corner]
        foreach value [lrange $row 3 end] format {%.2f %.2f %.3f %.3f %.3f %.3f} {
            lappend cells [format $format $value]
        }
        lappend table $cells
    }
    return [punvar::size::rst_table $table]
}

# doc/forms_tables.rst
proc punvar::forms::tables {results winner drawn corners rows misses designs} {
    set goal $punvar::compare::goal
    set names [join $punvar::corners::nqs {, }]
    set parts [list ".. generated by punvar size, do not edit" "" \
        "Forms by gate length" "--------------------" "" \
        "Made by \`\`punvar size\`\` on the kit and acnqsmod = 1 fits with the floorplan model. Each row is the least\
        block of a form and gate length over the finger widths and, for a single, the bypass ratios, with the smallest\
        count that meets every binding row at every corner ([join $corners {, }]) with the guard bands; a row marked\
        FAILS has the count with the best worst-corner phase range instead. The area is the bounding box with Rp and\
        any bypass, the gate area that of every finger. The kit figures are the worst over the corners, with the corner\
        where each is worst; the NQS loss variation and mean loss are at $names." "" \
        [length_table $results] "" \
        "Winner" "------" "" \
        "Over the four forms the least block is [punvar::size::describe $winner],\
        [format %.0f [dict get $winner area]] um2. The design file holds [punvar::size::describe $drawn],\
        [format %.0f [dict get $drawn area]] um2, the least block of the forms that the layout script draws\
        ([join $punvar::size::drawable {, }])." "" \
        "Lumped schematic against the prediction" "---------------------------------------" "" \
        "The smallest passing candidate of each form (where none passes, the candidate with the best worst-corner\
        phase range), its Rp of the search drawn as a res_high_po of\
        the narrowest of [join $punvar::forms::rp_widths {, }] um that reaches it at 0.5 um or longer, written as an xschem schematic and netlisted; each finger then reaches\
        its nets through its share of the floorplan model's wiring resistance and the model's wiring capacitance sits\
        between the nets. The rf deck ran on it at every corner, and with the acnqsmod = 1 cards at $names\
        (\`\`punvar size\`\`). The goal is [dict get $goal phase_range_deg] deg of phase range and\
        [dict get $goal loss_variation_db] dB of loss variation and mean loss between the prediction and the\
        kit-card run." ""]
    dict for {form design} $designs {
        set text "$form: W [dict get $design w] um, L [dict get $design l] um, [dict get $design fingers] fingers,\
            Rp [dict get $design rp_model] l = [dict get $design rp_l] um"
        if {[dict exists $design mim_l]} {
            append text ", MIM [dict get $design mim_w] by [dict get $design mim_l] um"
        }
        if {![dict get $design meets]} {
            append text " (fails the rows; no candidate of $form meets them)"
        }
        lappend parts "- $text."
    }
    lappend parts "" [check_table $rows] ""
    if {[llength $misses] == 0} {
        lappend parts "Every kit-card run is within the goal of its prediction."
    } else {
        set where [lmap row $misses {list [lindex $row 0] [lindex $row 2]}]
        lappend parts "Beyond the goal: [join [lmap item $where {join $item { at }}] {, }]."
    }
    return "[join $parts \n]\n"
}
