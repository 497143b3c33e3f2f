namespace eval punvar::compare {
    # The floorplan check runs on the first signed-off block and on the same
    # fingers in two rows, whatever design/phase_term.tcl holds, so the
    # guard bands set from it keep one reference.
    variable first_block {
        form pair_n device sky130_fd_pr__nfet_g5v0d10v5 w 5 l 2 fingers 56 rows 4
        rp_model sky130_fd_pr__res_high_po_1p41 rp_w 1.41 rp_l 3.0
        rbias_model sky130_fd_pr__res_xhigh_po_0p69 rbias_w 0.69 rbias_l 10.0
    }
    variable floorplans {rows4 {rows 4} rows2 {rows 2}}
    # the forms whose test designs (tests/cases/forms) are drawn, passed
    # through signoff's drc and lvs, extracted, restored and held against
    # the floorplan model like the first block
    variable drawn_forms {pair_n pair_p single_n single_p}
    # Rp lengths of the floorplan check, in um, at the block's width
    variable rp_lengths {2.0 3.0 5.0}
    variable names {phase_range_deg loss_variation_db loss_mean_db}

    namespace export floorplan_check design_check forms_run
}

# A netlist's Rp given another drawn length. The Rp instance is the one
# card of the design's Rp model.
proc punvar::compare::with_rp {text model length} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^x\\S*\\s.*\\m$model\\M" $line]} {
            if {![regsub -nocase {\ml=\S+} $line "l=$length" line]} {
                error "the $model card gives no l: $line"
            }
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "the netlist holds $found cards of $model, not one"
    }
    return [join $lines \n]
}

# Draws a design with the layout script into folder, writes its schematic
# netlist and extracts the layout with signoff extract, which matches it
# against that netlist. Returns the extracted netlist.
proc punvar::compare::draw_and_extract {root design folder} {
    file mkdir $folder
    set design_path [file join $folder phase_term.tcl]
    set channel [open $design_path w]
    puts $channel "# a floorplan of the floorplan check, written by punvar compare"
    puts $channel "set design [list $design]"
    close $channel
    set schematic [file join $folder phase_term.sch]
    set spice [file join $folder phase_term.spice]
    punvar::schematic::write $design [punvar::schematic::relative $root $design_path] $schematic
    punvar::schematic::netlist $root $schematic $spice
    set gds [file join $folder phase_term.gds]
    set script [join [list \
        "set design_path [list [file normalize $design_path]]" \
        "set gds_path [list [file normalize $gds]]" \
        "set lef_path [list [file normalize [file join $folder phase_term.lef]]]" \
        "source [list [file join $root layout phase_term.tcl]]"] \n]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec magic -dnull -noconsole -rcfile $rc << $script > magic.log 2>@1} message]} {
            error "magic could not draw the floorplan in $folder: $message"
        }
    } finally {
        cd $here
    }
    if {![file exists $gds]} {
        error "magic wrote no $gds (see [file join $folder magic.log])"
    }
    cd $root
    try {
        if {[catch {exec signoff extract signoff/phase_term.toml -D layout=[file normalize $gds] \
                -D schematic=[file normalize $spice] \
                --to [file normalize [file join $folder extracted]] \
                --out [file normalize [file join $folder signoff]] 2>@1} message]} {
            error "signoff extract failed on $gds: $message"
        }
    } finally {
        cd $here
    }
    set netlist [file join $folder extracted phase_term.spice]
    if {![file exists $netlist]} {
        error "signoff extract wrote no $netlist"
    }
    return $netlist
}

# The rf deck on each restored netlist at every corner of kit_corners on
# the kit cards and at every corner of nqs_corners with the acnqsmod = 1
# copy, in one pool. netlists maps a tag to a path. Returns
# {kit {tag {corner figures}} nqs {tag {corner figures}}}.
proc punvar::compare::simulate {root netlists kit_corners library runs workers {nqs_corners {}}} {
    set rf [file join $root benches phase_term_rf.sp]
    set card ""
    if {[llength $nqs_corners] > 0} {
        set card [punvar::ngspice::nqs_card $library [file join $runs compare cards]]
    }
    set jobs {}
    set kinds [dict create]
    dict for {tag path} $netlists {
        foreach {model corners} [list kit $kit_corners nqs $nqs_corners] {
            foreach corner $corners {
                set name [dict get $corner name]
                set job compare_${tag}_[expr {$model eq "nqs" ? "nqs_" : ""}]$name
                lappend jobs [dict create name $job folder [file join $runs compare $job] \
                    deck [punvar::restore::deck $rf $library $corner $path [expr {$model eq "nqs" ? $card : ""}]]]
                dict set kinds $job [list $model $tag $name]
            }
        }
    }
    punvar::ngspice::run_pool $jobs $workers
    set results [dict create kit {} nqs {}]
    dict for {job entry} $kinds {
        lassign $entry model tag name
        dict set results $model $tag $name [punvar::restore::rf_figures [file join $runs compare $job]]
    }
    return $results
}

# Rows of one comparison: for each corner and figure the prediction, the
# reference and the difference, and whether it lies within its bound.
proc punvar::compare::rows {predicted reference bounds} {
    set rows {}
    dict for {corner values} $reference {
        if {![dict exists $predicted $corner]} {
            error "no prediction at corner $corner"
        }
        dict for {name bound} $bounds {
            foreach {which source} [list reference $values prediction [dict get $predicted $corner]] {
                if {![dict exists $source $name]} {
                    error "the $which at $corner has no $name"
                }
                if {![punvar::rtps::finite [dict get $source $name]]} {
                    error "the $which at $corner gives $name as \"[dict get $source $name]\""
                }
            }
            set value [dict get $predicted $corner $name]
            set against [dict get $values $name]
            set difference [expr {$value - $against}]
            lappend rows [list $corner $name $value $against $difference \
                [expr {abs($difference) <= $bound ? "within" : "MISS"}]]
        }
    }
    return $rows
}

proc punvar::compare::lines {rows {extra {}}} {
    set lines {}
    foreach row $rows {
        lassign $row corner name value against difference verdict
        set line [format "  %-18s %-18s %9.3f %9.3f %+8.3f" $corner $name $value $against $difference]
        if {[dict exists $extra $corner $name]} {
            append line [format " %9.3f" [dict get $extra $corner $name]]
        } elseif {[dict size $extra] > 0} {
            append line [format " %9s" -]
        }
        lappend lines "$line  $verdict"
    }
    return $lines
}


# the kit figures that punvar restore saved
proc punvar::compare::restored_values {path} {
    if {![file readable $path]} {
        error "the restored figures $path can't be read; run make restored first"
    }
    set figures [punvar::design::read_data $path "the restored figures" figures]
    if {[dict size $figures] == 0} {
        error "the restored figures $path hold no corners"
    }
    return $figures
}

proc punvar::compare::goal_text {goal} {
    return [format "goal within %g deg, %g dB of loss variation and %g dB of mean loss" \
        [dict get $goal phase_range_deg] [dict get $goal loss_variation_db] [dict get $goal loss_mean_db]]
}

# The design's predictions without wiring per corner against its
# schematic netlist, which checks the tables and the junctions rescaled to
# the design's count and rows. Returns the lines and the count of misses.
proc punvar::compare::schematic_check {design fits schematic} {
    set schematic_goal $punvar::design::schematic_goal
    set bare [dict create rf 0 gnd 0 gate 0 body 0 shared 0 rf_gnd 0 rf_tune 0 tune_gnd 0]
    set predicted [punvar::predict::design_figures $design $fits [dict keys $schematic] "" $bare]
    set rows [rows $predicted $schematic $schematic_goal]
    set lines [list "prediction without wiring against the schematic netlist ([goal_text $schematic_goal])" \
        [format "  %-18s %-18s %9s %9s %8s" corner figure predicted schematic diff]]
    lappend lines {*}[lines $rows]
    return [list $lines [llength [lsearch -all -index 5 $rows MISS]]]
}

# The design's predictions per corner against the restored netlist, with
# signoff's own figures beside them where given. The kit fits go with the
# kit-card runs and the acnqsmod = 1 fits with the runs on that copy.
# Returns the lines to print and the count of misses.
proc punvar::compare::design_check {design fits restored signoff goal {cards "the kit cards"}} {
    set predicted [punvar::predict::design_figures $design $fits [dict keys $restored]]
    set rows [rows $predicted $restored $goal]
    set title "prediction against the restored netlist on $cards ([goal_text $goal])"
    set header [format "  %-18s %-18s %9s %9s %8s" corner figure predicted restored diff]
    if {[dict size $signoff] > 0} {
        append title ", signoff's figure beside"
        append header [format " %9s" signoff]
    }
    set lines [list $title $header {*}[lines $rows $signoff]]
    set misses [llength [lsearch -all -index 5 $rows MISS]]
    return [list $lines $misses $rows]
}

# The floorplan check: the model's mean loss and loss variation against
# restored netlists of two floorplans at three Rp lengths, within half a
# guard band, on the kit cards at every corner and with the acnqsmod = 1
# copy at the NQS corners. references maps a tag to {design netlist}.
# Returns the lines, the kit misses, the largest kit difference of each
# figure, the NQS misses and the largest NQS differences.
proc punvar::compare::floorplan_check {root references fits nqs_fits corners margins library runs workers {own 0}} {
    variable rp_lengths
    variable names
    set netlists [dict create]
    set designs [dict create]
    set owned [dict create]
    dict for {tag entry} $references {
        lassign $entry design path
        set model [dict get $design rp_model]
        lassign [punvar::restore::netlist $path $design] text
        # with own, the design's own Rp is run as well, for its figures
        # alone, outside the floorplan check
        set lengths $rp_lengths
        if {$own} {
            lappend lengths [dict get $design rp_l]
        }
        set last [expr {[llength $lengths] - 1}]
        foreach length $lengths index [lsearch -all $lengths *] {
            set name ${tag}_rp[string map {. p} $length]
            if {$own && $index == $last} {
                set name ${tag}_design
            }
            dict set netlists $name [write_run $runs $name "$tag restored, Rp l=$length" \
                [with_rp $text $model $length]]
            if {$own && $index == $last} {
                dict set owned $name $tag
            } else {
                dict set designs $name [list $design $length]
            }
        }
    }
    set nqs_corners [punvar::corners::named $corners $punvar::corners::nqs]
    set results [simulate $root $netlists $corners $library $runs $workers $nqs_corners]

    set bounds [dict create]
    foreach name {loss_variation_db loss_mean_db} {
        dict set bounds $name [expr {[dict get $margins $name] / 2.0}]
    }
    set lines {}
    dict for {name tag} $owned {
        lassign [dict get $references $tag] design
        foreach {model title} {kit "kit cards" nqs "acnqsmod = 1"} {
            set figures [dict get $results $model $name]
            lassign [punvar::figures::worst_at $figures phase_range_deg min] phase phase_at
            lassign [punvar::figures::worst_at $figures loss_variation_db max] variation variation_at
            lassign [punvar::figures::worst_at $figures loss_mean_db max] mean mean_at
            lappend lines [format "  %s as drawn (Rp l = %s um), restored, worst of %d corners on the %s:\
                phase range %.2f deg at %s, loss variation %.3f dB at %s, mean loss %.3f dB at %s" \
                $tag [dict get $design rp_l] [dict size $figures] $title $phase $phase_at \
                $variation $variation_at $mean $mean_at]
        }
    }
    set outcome {}
    foreach {model model_fits title} [list kit $fits "the kit cards at every corner" \
            nqs $nqs_fits "the acnqsmod = 1 copy at [join $punvar::corners::nqs {, }]"] {
        lappend lines "floorplan check on $title: model against restored netlists, within half a guard band\
            ([format %.3f [dict get $bounds loss_variation_db]] dB loss variation, [format %.3f [dict get $bounds loss_mean_db]] dB mean loss)" \
            [format "  %-18s %-18s %9s %9s %8s" corner figure model restored diff]
        set misses 0
        set largest [dict create]
        foreach name $names {
            dict set largest $name 0.0
        }
        dict for {name entry} $designs {
            lassign $entry design length
            set reference [dict get $results $model $name]
            set predicted [punvar::predict::design_figures $design $model_fits [dict keys $reference] $length]
            set rows [rows $predicted $reference $bounds]
            lappend lines "  $name ([dict get $design rows] rows, [dict get $design fingers] fingers, Rp l = $length um)"
            lappend lines {*}[lines $rows]
            incr misses [llength [lsearch -all -index 5 $rows MISS]]
            foreach row [punvar::compare::rows $predicted $reference \
                    [dict create phase_range_deg 1e9 loss_variation_db 1e9 loss_mean_db 1e9]] {
                lassign $row corner figure value against difference
                if {abs($difference) > [dict get $largest $figure]} {
                    dict set largest $figure [expr {abs($difference)}]
                }
            }
        }
        set summary "largest differences ($model):"
        foreach name $names {
            append summary [format " %s %.3f" $name [dict get $largest $name]]
        }
        lappend lines $summary
        lappend outcome $misses $largest
    }
    return [list $lines {*}$outcome]
}

# signoff's drc and lvs on a drawn test design, which must both pass
proc punvar::compare::drawn_checks {root folder} {
    set here [pwd]
    cd $root
    try {
        catch {exec signoff run signoff/phase_term.toml \
            -D layout=[file normalize [file join $folder phase_term.gds]] \
            -D schematic=[file normalize [file join $folder phase_term.spice]] \
            --only drc,lvs --out [file normalize [file join $folder checks]] 2>@1} log
    } finally {
        cd $here
    }
    foreach check {drc lvs} {
        if {![regexp -line "^(PASS|FAIL)\\s+$check\\s" $log -> verdict]} {
            error "signoff printed no $check verdict for [file join $folder phase_term.gds]:\n$log"
        }
        if {$verdict ne "PASS"} {
            error "signoff's $check fails on [file join $folder phase_term.gds]:\n$log"
        }
    }
}

# the wiring capacitance of an extracted netlist by net pair, in farads
proc punvar::compare::extracted_caps {path} {
    set sums [dict create rf_gnd 0.0 rf_tune 0.0 tune_gnd 0.0]
    foreach card [punvar::junctions::cards $path] {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4 || ![punvar::rtps::finite [lindex $words 3]]} {
            error "$path line $number: can't read the capacitor \"$line\""
        }
        set nets [lsort [list [punvar::junctions::net [lindex $words 1]] [punvar::junctions::net [lindex $words 2]]]]
        set key [switch -- [join $nets " "] {
            "gnd rf" {string cat rf_gnd}
            "rf tune" {string cat rf_tune}
            "gnd tune" {string cat tune_gnd}
            default {string cat ""}
        }]
        if {$key ne ""} {
            dict set sums $key [expr {[dict get $sums $key] + [lindex $words 3]}]
        }
    }
    return $sums
}

# The floorplan model's wiring beside that of the extracted netlists
proc punvar::compare::wiring_lines {references model} {
    set names {rf gnd gate body shared}
    set lines [list "wiring per pair (ohm) and of the array (fF), floorplan model / extracted netlist"]
    set header [format "  %-8s" floorplan]
    foreach name [concat $names {rf_gnd rf_tune tune_gnd}] {
        append header [format " %17s" $name]
    }
    lappend lines $header
    dict for {tag entry} $references {
        lassign $entry design path
        set predicted [punvar::predict::wiring $design]
        set measured [dict merge [extracted_wiring $path $model] [extracted_caps $path]]
        set line [format "  %-8s" $tag]
        foreach name $names {
            append line [format " %8.2f/%-8.2f" [dict get $predicted $name] [dict get $measured $name]]
        }
        foreach name {rf_gnd rf_tune tune_gnd} {
            append line [format " %8.2f/%-8.2f" [expr {[dict get $predicted $name] * 1e15}] [expr {[dict get $measured $name] * 1e15}]]
        }
        lappend lines $line
    }
    return $lines
}

# punvar compare: both checks, after make restored
proc punvar::compare::run {options} {
    variable first_block
    variable floorplans
    set restored_goal $punvar::design::restored_goal
    set goal $punvar::design::goal
    dict with options {}
    set design [punvar::design::load $design_path]
    set margins [punvar::design::margins $margins_path]
    set fits [punvar::fits::folder $fits_folder [dict get $design form]]
    set restored [restored_values $restored_path]
    set schematic [restored_values $schematic_path]
    set signoff [punvar::corners::signoff_values $values_path \
        {phase_range phase_range_deg loss_variation loss_variation_db loss_mean loss_mean_db}]
    set nqs_restored [restored_values $nqs_path]
    set nqs_fits [punvar::fits::folder [file join $fits_folder nqs] [dict get $design form] $fits_folder]
    lassign [schematic_check $design $fits $schematic] lines schematic_misses
    lassign [design_check $design $fits $restored $signoff $restored_goal] design_lines misses
    lappend lines {*}$design_lines
    lassign [design_check $design $nqs_fits $nqs_restored {} $goal "the acnqsmod = 1 copy"] nqs_lines nqs_misses
    lappend lines {*}$nqs_lines

    set library [punvar::ngspice::kit_library $kit]
    set corners [punvar::corners::read $limits]
    set references [dict create]
    dict for {tag change} $floorplans {
        set floorplan [dict merge $first_block $change]
        set netlist [draw_and_extract $root $floorplan [file join $out $tag]]
        dict set references $tag [list $floorplan $netlist]
    }
    lappend lines {*}[wiring_lines $references [dict get $first_block device]]
    set block_fits [punvar::fits::folder $fits_folder [dict get $first_block form]]
    set block_nqs [punvar::fits::folder [file join $fits_folder nqs] [dict get $first_block form] $fits_folder]
    lassign [floorplan_check $root $references $block_fits $block_nqs $corners $margins $library $runs $workers] \
        floorplan floorplan_misses - floorplan_nqs_misses
    lappend lines {*}$floorplan

    # the other drawn forms
    variable drawn_forms
    set form_misses 0
    set form_nqs_misses 0
    set form_kit_figures 0
    set form_nqs_figures 0
    foreach form $drawn_forms {
        lassign [drawn_form $root $form [file join $out form_$form] $fits_folder $corners $margins \
            $library $runs $workers] form_lines kit_misses form_nqs
        lappend lines {*}$form_lines
        incr form_misses $kit_misses
        incr form_nqs_misses $form_nqs
        # two figures, loss variation and mean loss, at each Rp and corner
        incr form_kit_figures [expr {2 * [llength $punvar::compare::rp_lengths] * [llength $corners]}]
        incr form_nqs_figures [expr {2 * [llength $punvar::compare::rp_lengths] * [llength $punvar::corners::nqs]}]
    }
    set checked [expr {2 * [dict size $floorplans] * [llength $punvar::compare::rp_lengths]}]
    lappend lines "compare: $schematic_misses of [expr {3 * [dict size $schematic]}] predictions without wiring\
        and $misses of [expr {3 * [dict size $restored]}] with it beyond the goal,\
        $nqs_misses of [expr {3 * [dict size $nqs_restored]}] NQS predictions beyond the goal;\
        floorplan figures beyond half a guard band: $floorplan_misses of [expr {$checked * [llength $corners]}] on the kit cards,\
        $floorplan_nqs_misses of [expr {$checked * [llength $punvar::corners::nqs]}] with acnqsmod = 1;\
        on the drawn test designs of [join $drawn_forms {, }]: $form_misses of $form_kit_figures\
        on the kit cards, $form_nqs_misses of $form_nqs_figures with acnqsmod = 1"
    return [join $lines \n]
}

# One form's test design (tests/cases/forms): drawn, passed through
# signoff's drc and lvs, extracted, its wiring capacitance against the
# floorplan model, its restored netlist at its own Rp at every corner, and
# the floorplan check at the three Rp lengths. Returns {lines kit_misses
# nqs_misses}.
proc punvar::compare::drawn_form {root form folder fits_folder corners margins library runs workers} {
    set case [punvar::design::load [file join $root tests cases forms $form.tcl]]
    set netlist [draw_and_extract $root $case $folder]
    drawn_checks $root $folder
    set lines [list "$form test design (tests/cases/forms): drc and lvs pass (signoff run --only drc,lvs),\
        bounding box [format %.0f [punvar::floorplan::area $case]] um2"]
    set line "  wiring capacitance (fF), floorplan model / extracted netlist:"
    set modelled [punvar::capacitance::capacitances $case]
    set measured [extracted_caps $netlist]
    foreach name {rf_gnd rf_tune tune_gnd} {
        append line [format " %s %.2f/%.2f" $name [expr {[dict get $modelled $name] * 1e15}] \
            [expr {[dict get $measured $name] * 1e15}]]
    }
    lappend lines $line
    lassign [floorplan_check $root [dict create form_$form [list $case $netlist]] [punvar::fits::folder $fits_folder $form] \
        [punvar::fits::folder [file join $fits_folder nqs] $form $fits_folder] $corners $margins $library $runs $workers 1] \
        form_lines kit_misses - nqs_misses
    lappend lines {*}$form_lines
    if {[string match *_p $form]} {
        lappend lines [body_probe $root $case $netlist $corners $library $runs $workers]
    }
    set lengths [llength $punvar::compare::rp_lengths]
    lappend lines "  $form test design: $kit_misses of [expr {2 * $lengths * [llength $corners]}] kit figures\
        and $nqs_misses of [expr {2 * $lengths * [llength $punvar::corners::nqs]}] acnqsmod = 1 figures\
        beyond half a guard band"
    return [list $lines $kit_misses $nqs_misses]
}

# a netlist of compare's runs, under runs/compare, with a title line;
# returns its path
proc punvar::compare::write_run {runs name title text} {
    set path [file join $runs compare $name.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel "* $title, written by punvar compare\n$text\n"
    close $channel
    return $path
}

# A netlist with the body of every pFET finger tied to its drain
proc punvar::compare::bodies_tied {text} {
    set lines {}
    set tied 0
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__pfet_g5v0d10v5\s.*)$} \
                $line -> name d g s b rest]} {
            set line "$name $d $g $s $d $rest"
            incr tied
        } elseif {[regexp {^X\S*\s.*sky130_fd_pr__pfet_} $line]} {
            error "a pFET finger line that the probe can't read: $line"
        }
        lappend lines $line
    }
    if {$tied == 0} {
        error "the netlist holds no pFET finger whose body could be tied"
    }
    return [join $lines \n]
}

# The probe of a pFET test design's well: its restored netlist at the
# middle Rp of the floorplan check, run at tt and sf_cold on the kit cards
# as extracted and with every body tied to its drain. Returns one line.
proc punvar::compare::body_probe {root design extracted corners library runs workers} {
    variable rp_lengths
    set length [lindex $rp_lengths 1]
    lassign [punvar::restore::netlist $extracted $design] text
    set text [with_rp $text [dict get $design rp_model] $length]
    set form [dict get $design form]
    set netlists [dict create]
    foreach {tag body} [list ${form}_wells $text ${form}_tied [bodies_tied $text]] {
        dict set netlists $tag [write_run $runs $tag "$form restored, Rp l=$length" $body]
    }
    set results [dict get [simulate $root $netlists [punvar::corners::named $corners {tt sf_cold}] $library \
        $runs $workers] kit]
    set line "  body probe, restored at Rp l = $length um, loss variation as extracted and with every body tied to its drain:"
    foreach corner {tt sf_cold} {
        append line [format " %s %.3f and %.3f dB" $corner \
            [dict get $results ${form}_wells $corner loss_variation_db] \
            [dict get $results ${form}_tied $corner loss_variation_db]]
    }
    return $line
}

# The power that injected currents dissipate in a resistor network whose
# node ground is held at 0 V, which is the injections' effective
# resistance for a unit total. Nodes are eliminated one at a time, the one
# with the fewest neighbours first; eliminating node k adds I_k^2 / G_kk to
# the power and passes its current and conductance to its neighbours.
proc punvar::compare::power {resistors injections ground} {
    set links [dict create]
    foreach resistor $resistors {
        lassign $resistor a b ohm
        if {$a eq $b} {
            continue
        }
        if {![punvar::rtps::finite $ohm] || $ohm <= 0} {
            error "resistor $a to $b has \"$ohm\" ohm"
        }
        set g [expr {1.0 / $ohm}]
        foreach {x y} [list $a $b $b $a] {
            link links $x $y $g
        }
    }
    if {![dict exists $links $ground]} {
        error "the network has no node $ground"
    }
    set current [dict create]
    dict for {node value} $injections {
        if {![dict exists $links $node]} {
            error "node $node carries current but no resistor"
        }
        dict set current $node $value
    }

    # only the nodes joined to ground take part
    set reached [dict create $ground 1]
    set stack [list $ground]
    while {[llength $stack] > 0} {
        set node [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        dict for {next -} [dict get $links $node] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend stack $next
            }
        }
    }
    dict for {node -} $current {
        if {![dict exists $reached $node]} {
            error "node $node is not joined to $ground"
        }
    }

    set power 0.0
    set left [dict create]
    dict for {node -} $reached {
        if {$node ne $ground} {
            dict set left $node [dict size [dict get $links $node]]
        }
    }
    while {[dict size $left] > 0} {
        # the node with the fewest neighbours
        set best ""
        dict for {node degree} $left {
            if {$best eq "" || $degree < $least} {
                set best $node
                set least $degree
            }
        }
        set neighbours [dict get $links $best]
        set total 0.0
        dict for {next g} $neighbours {
            set total [expr {$total + $g}]
        }
        set injected [expr {[dict exists $current $best] ? [dict get $current $best] : 0.0}]
        set power [expr {$power + $injected * $injected / $total}]
        set others [dict keys $neighbours]
        foreach x $others {
            dict unset links $x $best
        }
        foreach x $others {
            set gx [dict get $neighbours $x]
            if {$injected != 0.0} {
                add current $x [expr {$injected * $gx / $total}]
            }
            foreach y $others {
                if {$y ne $x} {
                    link links $x $y [expr {$gx * [dict get $neighbours $y] / $total}]
                }
            }
            if {[dict exists $left $x]} {
                dict set left $x [dict size [dict get $links $x]]
            }
        }
        dict unset links $best
        dict unset left $best
        dict unset current $best
    }
    return $power
}

proc punvar::compare::link {name x y value} {
    upvar 1 $name table
    set old [expr {[dict exists $table $x $y] ? [dict get $table $x $y] : 0.0}]
    dict set table $x $y [expr {$old + $value}]
}

proc punvar::compare::add {name key value} {
    upvar 1 $name table
    set old [expr {[dict exists $table $key] ? [dict get $table $key] : 0.0}]
    dict set table $key [expr {$old + $value}]
}

# The wiring of an extracted pair_n netlist as the floorplan model gives
# it: per pair, each side's effective resistance, the bodies' and their
# shared part with the gnd drains and sources, and the gate poly, with
# every finger carrying an equal current.
proc punvar::compare::extracted_wiring {path model} {
    set resistors {}
    set fingers {}
    foreach card [punvar::junctions::cards $path] {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase r* [lindex $words 0]] && [llength $words] >= 4} {
            lappend resistors [lrange $words 1 3]
            continue
        }
        set finger [punvar::junctions::finger_words $path $number $line $model]
        if {[llength $finger] > 0} {
            lappend fingers [lrange $finger 1 4]
        }
    }
    set rf_fingers {}
    set gnd_fingers {}
    foreach finger $fingers {
        lassign $finger drain gate source body
        switch -- [punvar::junctions::net $drain] {
            rf {lappend rf_fingers $finger}
            gnd {lappend gnd_fingers $finger}
            default {error "$path: a finger with its drain on [punvar::junctions::net $drain]"}
        }
    }
    set pairs [llength $rf_fingers]
    if {$pairs == 0 || [llength $gnd_fingers] != $pairs} {
        error "$path holds $pairs rf and [llength $gnd_fingers] gnd fingers, not a pair array"
    }
    set share [expr {1.0 / $pairs}]
    set rf [dict create]
    set gnd [dict create]
    set body [dict create]
    set gate [dict create]
    foreach finger $rf_fingers {
        lassign $finger drain g source b
        add rf $drain [expr {$share / 2}]
        add rf $source [expr {$share / 2}]
        add body $b $share
        add gate $g $share
    }
    foreach finger $gnd_fingers {
        lassign $finger drain g source b
        add gnd $drain [expr {$share / 2}]
        add gnd $source [expr {$share / 2}]
        add gate $g [expr {-$share}]
    }
    set both $gnd
    dict for {node value} $body {
        add both $node $value
    }
    set p_rf [power $resistors $rf rf]
    set p_gnd [power $resistors $gnd gnd]
    set p_body [power $resistors $body gnd]
    set p_both [power $resistors $both gnd]
    # the gate currents sum to zero, so any node of tune may be held
    set p_gate [power $resistors $gate [lindex [dict keys $gate] 0]]
    return [dict create rf [expr {$pairs * $p_rf}] gnd [expr {$pairs * $p_gnd}] \
        body [expr {$pairs * $p_body}] shared [expr {$pairs * ($p_both - $p_gnd - $p_body) / 2.0}] \
        gate [expr {$pairs * $p_gate}]]
}

# The search results that punvar size wrote: {results ratios corners}
proc punvar::compare::search_results {path} {
    set value [punvar::design::read_data $path "search results" results]
    foreach key {results ratios corners} {
        if {![dict exists $value $key]} {
            error "search results $path have no $key"
        }
    }
    if {[llength [dict get $value results]] == 0} {
        error "search results $path hold no result"
    }
    return $value
}

# The smallest passing candidate of each form, or where none passes the
# one with the best worst-corner phase range, its schematic netlist with
# the floorplan lumps run at every corner, and with the acnqsmod = 1 cards
# at the NQS corners, beside the prediction. Returns {rows misses
# designs}: a row per form and corner, the rows beyond the goal, and each
# form's design.
proc punvar::compare::forms_check {options results} {
    dict with options {}
    set library [punvar::ngspice::kit_library $kit]
    set corners [punvar::corners::read $limits]
    set nqs_corners [punvar::corners::named $corners $punvar::corners::nqs]
    set names [lmap corner $corners {dict get $corner name}]

    set rows {}
    set misses {}
    set designs [dict create]
    foreach form $punvar::size::forms {
        set mine [punvar::size::of_forms $results [list $form]]
        if {[llength $mine] == 0} {
            continue
        }
        set fits [punvar::fits::folder $fits_folder $form]
        set nqs_fits [punvar::fits::folder [file join $fits_folder nqs] $form $fits_folder]
        set best [punvar::size::best_of $mine]
        set design [punvar::forms::design_of $best [dict get $fits resistor]]
        dict set design meets [dict get $best meets]
        dict set designs $form $design
        set folder [file join $out $form]
        punvar::schematic::lumped_files $root $design $folder "punvar forms"

        set kit_predicted [punvar::predict::design_figures $design $fits $names]
        set nqs_predicted [punvar::predict::design_figures $design $nqs_fits $punvar::corners::nqs]
        set simulated [punvar::restore::simulate [file join $folder lumped.spice] $corners $nqs_corners \
            $root $runs $library $workers forms_$form rf]
        foreach {model predicted} [list kit $kit_predicted nqs $nqs_predicted] {
            dict for {corner values} $predicted {
                lassign [forms_row $form $model $corner $values [dict get $simulated $model $corner]] row beyond
                lappend rows $row
                if {$beyond} {
                    lappend misses $row
                }
            }
        }
    }
    return [list $rows $misses $designs]
}

# One row of the form comparison: the prediction and the run of each
# binding figure, then on the kit cards the run's mid-half phase span.
# Returns {row beyond}, beyond set where a kit-card figure misses the goal.
proc punvar::compare::forms_row {form model corner predicted simulated} {
    set goal $punvar::design::goal
    set row [list $form $model $corner]
    set beyond 0
    foreach figure {phase_range_deg loss_variation_db loss_mean_db} {
        set p [dict get $predicted $figure]
        set v [dict get $simulated $figure]
        lappend row $p $v
        if {$model eq "kit" && abs($p - $v) > [dict get $goal $figure]} {
            set beyond 1
        }
    }
    if {$model eq "kit"} {
        lappend row [dict get $simulated phase_span_mid_deg]
    }
    return [list $row $beyond]
}

# the lumped schematic runs beside the predictions
proc punvar::compare::forms_check_table {rows} {
    set table [list {form cards corner "phase pred" "phase sim" "lv pred" "lv sim" "mean pred" "mean sim" "span sim"}]
    foreach row $rows {
        lassign $row form model corner
        set cells [list $form [expr {$model eq "kit" ? "kit" : "acnqsmod = 1"}] $corner]
        foreach value [lrange $row 3 8] format {%.2f %.2f %.3f %.3f %.3f %.3f} {
            lappend cells [format $format $value]
        }
        if {[llength $row] > 9} {
            lappend cells [format %.2f [lindex $row 9]]
        } else {
            lappend cells -
        }
        lappend table $cells
    }
    return [punvar::figures::rst_table $table]
}

# doc/forms_tables.rst
proc punvar::compare::forms_tables {results winner drawn corners rows misses designs} {
    set goal $punvar::design::goal
    set names [join $punvar::corners::nqs {, }]
    set parts [list ".. generated by punvar forms, do not edit" "" \
        "Forms by gate length" "--------------------" "" \
        "Made by \`\`punvar size\`\` on the kit and acnqsmod = 1 fits with the floorplan model. Each row is the least\
        block of a form and gate length over the finger widths and, for a single, the bypass ratios, with the smallest\
        count that meets every binding row at every corner ([join $corners {, }]) with the guard bands; a row marked\
        FAILS has the count with the best worst-corner phase range instead. The area is the bounding box with Rp and\
        any bypass, the gate area that of every finger. The kit figures are the worst over the corners, with the corner\
        where each is worst; the NQS loss variation and mean loss are at $names." "" \
        [punvar::size::length_table $results] "" \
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
        (\`\`punvar forms\`\`). The goal is [dict get $goal phase_range_deg] deg of phase range and\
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
    lappend parts "" [forms_check_table $rows] ""
    if {[llength $misses] == 0} {
        lappend parts "Every kit-card run is within the goal of its prediction."
    } else {
        set where [lmap row $misses {list [lindex $row 0] [lindex $row 2]}]
        lappend parts "Beyond the goal: [join [lmap item $where {join $item { at }}] {, }]."
    }
    return "[join $parts \n]\n"
}

# punvar forms: the lumped schematic runs of each form's candidate from the
# results of punvar size, and the form comparison's tables. Returns {rows
# misses seconds}.
proc punvar::compare::forms_run {options} {
    dict with options {}
    set start [clock milliseconds]
    set searched [search_results $results_path]
    set results [dict get $searched results]
    set winner [punvar::size::choose $results]
    if {$winner eq ""} {
        error "no result of $results_path meets every row"
    }
    set drawn [punvar::size::choose [punvar::size::of_forms $results $punvar::size::drawable]]
    if {$drawn eq ""} {
        error "no result of $results_path of a form that the layout script draws meets every row"
    }
    lassign [forms_check $options $results] rows misses designs

    file mkdir [file dirname $table_path]
    set channel [open $table_path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [forms_tables $results $winner $drawn [dict get $searched corners] $rows $misses $designs]
    close $channel
    file mkdir $out
    set channel [open [file join $out forms_check.tcl] w]
    fconfigure $channel -translation lf
    puts $channel "# generated by punvar forms: the lumped schematic runs of each form beside their predictions"
    puts $channel [list set check [dict create goal $punvar::design::goal rows $rows misses $misses]]
    close $channel
    return [list $rows $misses [expr {([clock milliseconds] - $start) / 1000.0}]]
}

namespace eval punvar::compare {
    # goal of each CACE figure against the deck's on the same netlist, by unit
    variable cace_goal {deg 0.05 dB 0.005 nA 0.001}
}

# CACE's figures of one parameter from its simulation summary: a dict from
# corner to figure values. A line that is not one run at one corner with a
# number for each figure is an error.
proc punvar::compare::cace_summary {path} {
    if {![file readable $path]} {
        error "CACE summary $path can't be read"
    }
    set lines [split [string trim [punvar::ngspice::read_text $path]] \n]
    set header [split [lindex $lines 0] ,]
    if {[lrange $header 0 1] ne {run corner} || [llength $header] < 3} {
        error "CACE summary $path starts \"[lindex $lines 0]\", not run,corner and its figures"
    }
    set figures [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set cells [split $line ,]
        if {[llength $cells] != [llength $header]} {
            error "CACE summary $path line $number: [llength $cells] cells where the header has [llength $header]"
        }
        set corner [lindex $cells 1]
        if {[dict exists $figures $corner]} {
            error "CACE summary $path line $number: a second run at $corner"
        }
        set values [dict create]
        foreach name [lrange $header 2 end] cell [lrange $cells 2 end] {
            if {$name eq "null"} {
                continue
            }
            if {![punvar::rtps::finite $cell]} {
                error "CACE summary $path line $number: $name is \"$cell\", not a number"
            }
            dict set values $name $cell
        }
        dict set figures $corner $values
    }
    if {[dict size $figures] == 0} {
        error "CACE summary $path holds no run"
    }
    return $figures
}

# CACE's figures against the decks' at every corner: rows of corner,
# figure, CACE's value, the deck's and their difference, and the rows
# beyond the goal of the figure's unit. A corner or figure that either side
# lacks is an error.
proc punvar::compare::cace_check {cace deck corners names} {
    variable cace_goal
    set rows {}
    set misses {}
    foreach corner $corners {
        foreach {side values} [list CACE $cace deck $deck] {
            if {![dict exists $values $corner]} {
                error "the $side figures have no run at $corner"
            }
        }
        foreach name $names {
            foreach {side values} [list CACE $cace deck $deck] {
                if {![dict exists $values $corner $name]} {
                    error "the $side figures at $corner have no $name"
                }
            }
            set unit [dict get {deg deg db dB na nA} [lindex [split $name _] end]]
            set ours [dict get $cace $corner $name]
            set theirs [dict get $deck $corner $name]
            set row [list $corner $name $ours $theirs [expr {abs($ours - $theirs)}]]
            lappend rows $row
            if {[lindex $row 4] > [dict get $cace_goal $unit]} {
                lappend misses $row
            }
        }
    }
    return [list $rows $misses]
}

# punvar cace-run: the corner library and CACE on the schematic netlist at
# every locked corner. Writes CACE's exit status and figures by corner to
# out, the leakage in nA, and returns them as {status figures}.
proc punvar::compare::cace_simulate {options} {
    dict with options {}
    if {[auto_execok $cace] eq ""} {
        error "CACE $cace can't be run; make build/cace/venv/bin/cace installs it"
    }
    set library [punvar::ngspice::kit_library $kit]
    set folder [file join $root build cace]
    set library_path [file join $root $punvar::datasheet::corner_library]
    file mkdir [file dirname $library_path]
    set channel [open $library_path w]
    puts -nonewline $channel [punvar::datasheet::corner_library_text $limits $library]
    close $channel
    file delete -force [file join $folder runs]
    set log [file join $folder cace.log]
    set here [pwd]
    cd $root
    try {
        set status [catch {exec env PYTHONDONTWRITEBYTECODE=1 MPLCONFIGDIR=[file join $folder matplotlib] \
            $cace cace/phase_term.yaml -s schematic -j $workers --no-progress-bar > $log 2>@1}]
    } finally {
        cd $here
    }
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    if {$code ni {0 2}} {
        error "CACE exited with status $code; see $log"
    }
    set runs [glob -nocomplain -directory [file join $folder runs] RUN_*]
    if {[llength $runs] != 1} {
        error "CACE left [llength $runs] run folders in [file join $folder runs], not one"
    }
    set figures [cace_summary [file join [lindex $runs 0] parameters rf simulation_summary.csv]]
    dict for {corner values} [cace_summary [file join [lindex $runs 0] parameters leak simulation_summary.csv]] {
        if {![dict exists $values ctl_leakage]} {
            error "CACE's leak summary at $corner has no ctl_leakage"
        }
        # CACE holds the leakage in amperes
        dict set figures $corner ctl_leakage_na [expr {[dict get $values ctl_leakage] * 1e9}]
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    fconfigure $channel -translation lf
    puts $channel "# generated by punvar cace-run: CACE's exit status and its figures by corner on the schematic netlist"
    puts $channel [list set cace [dict create status $code figures $figures]]
    close $channel
    return [list $code $figures]
}

# punvar cace: CACE's figures of cace-run against the rf and leak decks that
# make restored ran on the same netlist. Returns the text and whether every
# figure is within its goal.
proc punvar::compare::cace_run {options} {
    variable cace_goal
    dict with options {}
    set corners [punvar::corners::read $limits]
    set names [lmap corner $corners {dict get $corner name}]
    set deck [punvar::design::read_data [file join $restored schematic.tcl] "the deck figures of the schematic netlist" figures]
    set run [punvar::design::read_data $figures_path "CACE's figures" cace]
    foreach key {status figures} {
        if {![dict exists $run $key]} {
            error "CACE's figures $figures_path have no $key"
        }
    }
    set code [dict get $run status]
    set cace_figures [dict get $run figures]
    set figures {phase_range_deg loss_variation_db loss_mean_db phase_error_deg phase_span_mid_deg ctl_leakage_na}
    lassign [cace_check $cace_figures $deck $names $figures] rows misses

    set lines [list [format "CACE 2.13 on the schematic netlist at every locked corner (exit status %d: %s), against the rf and\
        leak decks on the same netlist (make restored); goal within %g deg, %g dB and %g nA:" $code \
        [expr {$code == 0 ? "every row met" : "a row failed"}] \
        [dict get $cace_goal deg] [dict get $cace_goal dB] [dict get $cace_goal nA]]]
    set header [format "  %-17s" corner]
    foreach name $figures {
        append header [format " %22s" $name]
    }
    lappend lines $header
    set by [dict create]
    foreach row $rows {
        dict set by [lrange $row 0 1] $row
    }
    foreach corner $names {
        set line [format "  %-17s" $corner]
        foreach name $figures {
            lassign [dict get $by [list $corner $name]] - - ours theirs
            append line [format " %10.4g / %-10.4g" $ours $theirs]
        }
        lappend lines $line
    }
    lappend lines "  (CACE / deck)"
    if {[llength $misses]} {
        foreach row $misses {
            lappend lines [format "  MISS %s %s: CACE %.6g, deck %.6g" {*}[lrange $row 0 3]]
        }
    } else {
        lappend lines "  every figure within its goal"
    }
    set verdict [punvar::restore::verdict [punvar::restore::binding_benches [punvar::corners::specs $limits]] $cace_figures]
    lappend lines "binding rows on CACE's figures of the schematic netlist (the extracted block is signed off by signoff):" \
        [punvar::restore::verdict_lines $verdict]
    return [list [join $lines \n] [expr {[llength $misses] == 0}]]
}

namespace eval punvar::compare {
    # goal of the datasheet's after-run figures against the fresh runs, by
    # the unit in a column's header
    variable datasheet_goal {deg 0.05 dB 0.005 nA 0.001 fF 0.5 ns 0.5}
    # the simulated control step against the hand calculation
    variable settling_agreement 0.25
}

# The simple tables of a reStructuredText text and the lines outside them:
# {tables lines}, each table a list of rows of cells
proc punvar::compare::rst_tables {text} {
    set tables {}
    set prose {}
    set lines [split $text \n]
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        if {![regexp {^=+( +=+)*$} $line]} {
            lappend prose $line
            continue
        }
        set spans [regexp -all -indices -inline {=+} $line]
        set rows {}
        set rules 1
        for {incr i} {$i < $count && $rules < 3} {incr i} {
            set row [lindex $lines $i]
            if {$row eq $line} {
                incr rules
                continue
            }
            if {[string trim $row] eq ""} {
                error "a table ends without its closing rule before line [expr {$i + 1}]"
            }
            set cells {}
            foreach span $spans next [lrange $spans 1 end] {
                set first [lindex $span 0]
                set last [expr {$next eq "" ? "end" : [lindex $next 0] - 1}]
                lappend cells [string trim [string range $row $first $last]]
            }
            lappend rows $cells
        }
        incr i -1
        if {$rules != 3} {
            error "a table has [expr {$rules}] of its three rules"
        }
        lappend tables $rows
    }
    return [list $tables $prose]
}

# The committed after-run datasheet against the one written from the fresh
# runs: the text outside the tables equal, the tables of the same shape,
# each figure within the goal of its column's unit and each other cell
# equal. Returns the differences; an unparsed figure is one.
proc punvar::compare::datasheet_differences {committed fresh {goals ""}} {
    variable datasheet_goal
    if {$goals eq ""} {
        set goals $datasheet_goal
    }
    lassign [rst_tables $committed] old_tables old_prose
    lassign [rst_tables $fresh] new_tables new_prose
    set differences {}
    if {$old_prose ne $new_prose} {
        foreach old $old_prose new $new_prose {
            if {$old ne $new} {
                lappend differences "text \"$old\" where the fresh runs give \"$new\""
                break
            }
        }
    }
    if {[llength $old_tables] != [llength $new_tables]} {
        lappend differences "[llength $old_tables] tables where the fresh runs give [llength $new_tables]"
        return $differences
    }
    set number 0
    foreach old $old_tables new $new_tables {
        incr number
        if {[llength $old] != [llength $new] || [lindex $old 0] ne [lindex $new 0]} {
            lappend differences "table $number has another shape or header than the fresh one"
            continue
        }
        set header [lindex $new 0]
        foreach old_row [lrange $old 1 end] new_row [lrange $new 1 end] {
            foreach title $header a $old_row b $new_row {
                set goal ""
                if {[regexp {\(([^()]+)\)$} $title -> unit] && [dict exists $goals $unit]} {
                    set goal [dict get $goals $unit]
                }
                if {$goal eq ""} {
                    if {$a ne $b} {
                        lappend differences "table $number, [lindex $new_row 0], $title: \"$a\" where the fresh runs give \"$b\""
                    }
                    continue
                }
                if {![punvar::rtps::finite $a]} {
                    lappend differences "table $number, [lindex $new_row 0], $title: \"$a\" is not a number"
                    continue
                }
                if {![punvar::rtps::finite $b]} {
                    error "the fresh datasheet's $title at [lindex $new_row 0] is \"$b\", not a number"
                }
                if {abs($a - $b) > $goal} {
                    lappend differences "table $number, [lindex $new_row 0], $title: $a where the fresh runs give $b"
                }
            }
        }
    }
    return $differences
}

# whether the simulated control step agrees with the hand calculation
proc punvar::compare::settling_agrees {simulated hand} {
    variable settling_agreement
    if {$hand <= 0} {
        error "a hand time constant of $hand is no time constant"
    }
    return [expr {abs($simulated / $hand - 1.0) <= $settling_agreement}]
}

# punvar datasheet-check: the after-run datasheet written from the fresh
# runs and held against the committed one, and the least extra capacitance
# at rf run through the rf deck with the control cut, where the phase range
# must come out at the row's limit within the phase goal
proc punvar::compare::datasheet_check {options} {
    variable datasheet_goal
    variable settling_agreement
    dict with options {}
    set library [punvar::ngspice::kit_library $kit]
    lassign [punvar::datasheet::runs_text $values_path $restored $large_path $limits \
        [punvar::design::load $design_path] $runs $library] fresh least extra - hand simulated
    punvar::schematic::save $fresh_path $fresh
    if {![file readable $committed_path]} {
        error "the committed datasheet $committed_path can't be read"
    }
    set differences [datasheet_differences [punvar::ngspice::read_text $committed_path] $fresh]

    set corners [punvar::corners::read $limits]
    set corner [lsearch -inline -index 1 [concat $corners [punvar::corners::grid $corners]] $least]
    set limit [punvar::corners::limit [punvar::corners::specs $limits] rf.phase_range_deg min]
    set points [expr {int(round($punvar::datasheet::cut_volts / $punvar::characterise::step)) + 1}]
    set text [punvar::restore::cut_bench [punvar::ngspice::read_text [file join $root benches phase_term_rf.sp]] $points]
    set load [expr {50e-15 + $extra}]
    if {![regsub -line {^CL rf 0 50f$} $text [format "CL rf 0 %.6g" $load] text]} {
        error "the rf deck has no load line CL rf 0 50f"
    }
    set bench [file join $runs datasheet phase_term_rf_headroom.sp]
    punvar::schematic::save $bench $text
    set run [punvar::restore::simulate [file join $restored phase_term.spice] [list $corner] {} $root $runs \
        $library 1 datasheet rf $bench]
    set range [dict get $run kit $least phase_range_deg]
    set holds [expr {abs($range - $limit) <= [dict get $datasheet_goal deg]}]
    set agrees [settling_agrees $simulated $hand]

    set lines [list "the after-run datasheet $committed_path against the fresh runs (goal within\
        [dict get $datasheet_goal deg] deg, [dict get $datasheet_goal dB] dB, [dict get $datasheet_goal nA] nA and\
        [dict get $datasheet_goal fF] fF and [dict get $datasheet_goal ns] ns): [expr {[llength $differences] ? "[llength $differences] differences" : "equal"}]"]
    foreach difference $differences {
        lappend lines "  STALE $difference"
    }
    lappend lines [format "the rf deck on the restored netlist at %s with %.1f fF beside the 50 fF load and the control\
        cut to %g V: phase range %.3f deg against the limit %g deg  %s" $least [expr {$extra * 1e15}] \
        $punvar::datasheet::cut_volts $range $limit [expr {$holds ? "pass" : "MISS"}]]
    lappend lines [format "the control's time constant at tt: %.1f ns simulated against %.1f ns by hand, within %.0f %%  %s" \
        [expr {$simulated * 1e9}] [expr {$hand * 1e9}] [expr {$settling_agreement * 100}] [expr {$agrees ? "pass" : "MISS"}]]
    return [list [join $lines \n] [expr {[llength $differences] == 0 && $holds && $agrees}]]
}

namespace eval punvar::compare {
    # goals of the detector's committed tables against the fresh runs, by
    # the unit in a column's header
    variable detector_goal {fF 0.5 nA 0.5 mV 0.05 us 0.05 pA 0.5 Mohm 0.5 deg 0.05 dB 0.005 uS 0.5 1 0.005}
}

# The detector's benches at every locked corner on its netlist with the
# restored block attached. Returns {corners logs figures}; a missing
# netlist, an unsettled output or an unparsed value fails.
proc punvar::compare::detector_measure {options} {
    dict with options {}
    foreach {what path} [list "restored netlist" $restored "detector netlist" $netlist] {
        if {![file readable $path]} {
            error "the $what $path can't be read"
        }
    }
    set library [punvar::ngspice::kit_library $kit]
    set corners [punvar::corners::read $limits]
    set logs [punvar::detector::simulate $restored $netlist $corners $library $runs detector $workers]
    set figures [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set figures $name [punvar::detector::figures [dict get $logs $name input] [dict get $logs $name output] \
            [dict get $logs $name rectify] [dict get $corner temp]]
    }
    return [list $corners $logs $figures]
}

# The hand calculation at the detector's hand corner and the worse control
# state of its step, beside the bench: a dict of the inputs, both rectified
# currents and both steps
proc punvar::compare::detector_hand {corners logs figures} {
    set name $punvar::detector::hand_corner
    set corner [lindex [punvar::corners::named $corners [list $name]] 0]
    set celsius [dict get $corner temp]
    lassign [dict get [punvar::detector::worse [dict get $figures $name]] step_mv] step vctl
    set state [dict get $figures $name $vctl]
    dict with state {}
    lassign [punvar::detector::hand $current_na $source_mv $slope $celsius $degeneration $rout_mohm] x rectified hand_step
    return [dict create corner $name vctl $vctl swing_mv $source_mv slope $slope \
        thermal_mv [expr {[punvar::detector::thermal_volts $celsius] * 1e3}] x $x current_na $current_na \
        degeneration $degeneration rout_mohm $rout_mohm hand_pa $rectified bench_pa $rectified_pa hand_mv $hand_step \
        bench_mv $step]
}

# whether the hand step agrees with the bench's within the agreement
proc punvar::compare::detector_agrees {hand} {
    set ratio [expr {[dict get $hand hand_mv] / [dict get $hand bench_mv]}]
    return [expr {abs($ratio - 1.0) <= $punvar::detector::agreement}]
}

# doc/detector_tables.rst from the measured figures and the hand calculation
proc punvar::compare::detector_text {figures hand} {
    set both [list [list corner "pad at 0 V (mV)" "pad at 3.3 V (mV)" "step at 0 V (mV)" "step at 3.3 V (mV)" \
        "carrier on out at 0 V (mV)" "output resistance (Mohm)" "source slope (1)" "gate slope (1)"]]
    set budget [list [list corner "input conductance (uS)" "phase at 0 V (deg)" "phase at 3.3 V (deg)" \
        "loss at 0 V (dB)" "loss at 3.3 V (dB)"]]
    dict for {corner states} $figures {
        set low [dict get $states 0]
        set high [dict get $states 3.3]
        lappend both [list $corner [format %.3f [dict get $low pad_mv]] [format %.3f [dict get $high pad_mv]] \
            [format %.2f [dict get $low step_mv]] [format %.2f [dict get $high step_mv]] \
            [format %.2f [dict get $low drain_mv]] [format %.1f [dict get $low rout_mohm]] [format %.3f [dict get $low slope]] \
            [format %.3f [dict get $low gate_slope]]]
        lappend budget [list $corner [format %.1f [dict get $low gin_us]] [format %.3f [dict get $low phase_deg]] \
            [format %.3f [dict get $high phase_deg]] [format %.4f [dict get $low loss_db]] \
            [format %.4f [dict get $high loss_db]]]
    }
    dict with hand {}
    set hand_table [list [list case "source swing (mV)" "source slope (1)" "Ut (mV)" "x (1)" \
            "quiescent current (nA)" "rectified by hand (pA)" "rectified, bench (pA)" "degeneration (1)" \
            "output resistance (Mohm)" "step by hand (mV)" "step, bench (mV)"] \
        [list "$corner, Vctl $vctl V" [format %.3f $swing_mv] [format %.3f $slope] [format %.3f $thermal_mv] \
            [format %.4f $x] [format %.2f $current_na] [format %.1f $hand_pa] [format %.1f $bench_pa] \
            [format %.4f $degeneration] [format %.1f $rout_mohm] [format %.2f $hand_mv] [format %.2f $bench_mv]]]
    set parts [list ".. generated by punvar detector-runs, do not edit" "" \
        "Figures at every corner" "-----------------------" "" \
        "Each figure at its worse control state, from the benches with the restored netlist of the block\
        (\`\`make restored\`\`) attached at \`\`rf\`\` (\`\`make detector\`\`, \`\`punvar detector-check\`\`, each corner as named):" "" \
        [punvar::detector::corner_table $figures] "" \
        "The corner and control state of each figure's worst:" "" [punvar::detector::worst_table $figures] "" \
        "Both control states" "-------------------" "" \
        "The pad's amplitude at 2.44 GHz and the output step at Vctl = 0 and 3.3 V, the carrier's amplitude on\
        \`\`out\`\` at Vctl = 0, the output resistance from the probe's response, and the source and gate slopes\
        of the input transistor's copy (\`\`punvar detector-check\`\`, each corner as named):" "" [punvar::figures::rst_table $both] "" \
        "Beside the 50 fF budget" "-----------------------" "" \
        "The detector's input conductance, and the reflection coefficient of the termination with the detector\
        against the same termination with the 50 fF budget of its benches: phase moved and loss added\
        (\`\`punvar detector-check\`\`, each corner as named):" "" [punvar::figures::rst_table $budget] "" \
        "Hand calculation" "----------------" "" \
        "The square law at the hand corner and its worse control state: the normalised swing x = A / (n Ut) of the input\
        transistor's source, with the source slope n of the kit's DC run of its copy, raises its mean drain current\
        by I0 x^2 / 4, which the drop through R_SRC divides by the degeneration 1 + Vs / (n Ut) and the output\
        resistance turns into the step (\`\`punvar detector-check\`\`, tt):" "" \
        [punvar::figures::rst_table $hand_table]]
    return "[join $parts \n]\n"
}

# punvar detector-runs and detector-check: the benches at every corner,
# their tables, and with committed the tables held against the committed
# ones. Returns {text tables holds}: every target met, the hand
# calculation within its agreement and, with committed, the tables equal.
proc punvar::compare::detector_run {options} {
    variable detector_goal
    dict with options {}
    lassign [detector_measure $options] corners logs figures
    set hand [detector_hand $corners $logs $figures]
    set tables [detector_text $figures $hand]

    set worse [dict create]
    dict for {corner states} $figures {
        dict set worse $corner [punvar::detector::worse $states]
    }
    set rows [punvar::detector::verdict [punvar::detector::worst $worse]]
    set lines [list "the detector's benches at [llength $corners] corners with the restored block at rf:"]
    foreach row $rows {
        lassign $row figure value corner vctl limit pass
        lappend lines [format "  %-10s worst %8.3f %s at %s, Vctl %s V; target %s %g  %s" $figure $value \
            [dict get $punvar::detector::units $figure] $corner $vctl \
            [expr {[dict get $punvar::detector::targets $figure bound] eq "min" ? "at least" : "at most"}] $limit \
            [expr {$pass ? "pass" : "MISS"}]]
    }
    set met [expr {[llength [lsearch -all -index 5 $rows 0]] == 0}]
    set agrees [detector_agrees $hand]
    lappend lines [format "hand calculation at %s, Vctl %s V: %.2f mV against the bench's %.2f mV, within %.0f %%  %s" \
        [dict get $hand corner] [dict get $hand vctl] [dict get $hand hand_mv] [dict get $hand bench_mv] \
        [expr {$punvar::detector::agreement * 100}] [expr {$agrees ? "pass" : "MISS"}]]
    set fresh 1
    if {$committed ne ""} {
        if {![file readable $committed]} {
            error "the committed tables $committed can't be read"
        }
        set differences [datasheet_differences [punvar::ngspice::read_text $committed] $tables $detector_goal]
        lappend lines "the committed tables $committed against the fresh runs:\
            [expr {[llength $differences] ? "[llength $differences] differences" : "equal"}]"
        foreach difference $differences {
            lappend lines "  STALE $difference"
        }
        set fresh [expr {[llength $differences] == 0}]
    }
    return [list [join $lines \n] $tables [expr {$met && $agrees && $fresh}]]
}

namespace eval punvar::compare {
    # the direct carrier run against the benches' step, and how still its
    # last two microseconds must be
    variable envelope_agreement 0.05
    variable envelope_settle 0.01
}

# punvar detector-envelope: at one corner and control state, the benches'
# output step with the restored block at rf against a transient of the
# detector alone with the carrier at 2.44 GHz, its pad driven at the
# amplitude that the output bench found. Returns {text holds}.
proc punvar::compare::detector_envelope {options} {
    variable envelope_agreement
    variable envelope_settle
    dict with options {}
    foreach {what path} [list "restored netlist" $restored "detector netlist" $netlist] {
        if {![file readable $path]} {
            error "the $what $path can't be read"
        }
    }
    set library [punvar::ngspice::kit_library $kit]
    set chosen [punvar::corners::named [punvar::corners::read $limits] [list $corner]]
    if {$vctl ni $punvar::detector::states} {
        error "Vctl $vctl is not one of the control states [join $punvar::detector::states {, }]"
    }
    set logs [punvar::detector::simulate $restored $netlist $chosen $library $runs envelope 2]
    dict with logs $corner {}
    set state [dict get [punvar::detector::figures $input $output $rectify [dict get [lindex $chosen 0] temp]] $vctl]

    set bench [file join $punvar::detector::root benches detector_envelope.sp]
    set head [punvar::ngspice::model_lines $library [lindex $chosen 0]]
    lappend head ".temp [dict get [lindex $chosen 0] temp]" ".include [file normalize $netlist]" \
        ".param pad_amplitude = [format %.10g [expr {[dict get $state pad_mv] * 1e-3}]]"
    set name envelope_carrier_$corner
    set run [punvar::ngspice::run_pool [list [dict create name $name folder [file join $runs envelope carrier_$corner] \
        deck [punvar::ngspice::deck $bench $head]]] 1]
    set points [punvar::ngspice::read_prints $name [dict get $run $name]]
    set quiescent [dict get [punvar::detector::values $points $name quiescent {quiescent_v}] quiescent_v]
    set carrier [punvar::detector::values $points $name carrier {early_v late_v}]
    set direct [expr {($quiescent - [dict get $carrier late_v]) * 1e3}]
    set drift [expr {abs([dict get $carrier early_v] - [dict get $carrier late_v]) * 1e3}]
    set settled [expr {$drift <= $envelope_settle * $direct}]
    set agrees [expr {abs($direct / [dict get $state step_mv] - 1.0) <= $envelope_agreement}]
    set text [format "at %s, Vctl %s V, pad %.3f mV: the benches give a step of %.3f mV, the carrier run %.3f mV after\
        25 us, moving %.4f mV over its last microsecond (settled within %.0f %%: %s); within %.0f %%  %s" $corner $vctl \
        [dict get $state pad_mv] [dict get $state step_mv] $direct $drift [expr {$envelope_settle * 100}] \
        [expr {$settled ? "yes" : "no"}] [expr {$envelope_agreement * 100}] [expr {$settled && $agrees ? "pass" : "MISS"}]]
    return [list $text [expr {$settled && $agrees}]]
}
