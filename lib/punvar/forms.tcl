namespace eval punvar::forms {
    # the widths of the Rp that stands for a candidate's Rp of the search,
    # narrowest first: the first that reaches the value at 0.5 um or longer
    variable rp_widths {1.41 2.85 5.73}

    namespace export physical_rp design_of lumped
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
