namespace eval punvar::restore {
    namespace export netlist specs verdict run crossings
}

# The extracted netlist with every finger of the device whose drain and
# source lie on one net given the drawn junctions of the design. Cards are
# written on one line each, and comments are dropped. Returns the text and
# the counts of fingers restored and left as they were.
proc punvar::restore::netlist {path design} {
    set keys $punvar::junctions::keys
    set model [dict get $design device]
    set drawn [punvar::geometry::junctions $design]
    set lines {}
    set restored 0
    set left 0
    foreach card [punvar::junctions::cards $path] {
        lassign $card number line
        set words [punvar::junctions::finger_words $path $number $line $model]
        if {[llength $words] == 0} {
            lappend lines $line
            continue
        }
        if {[punvar::junctions::net [lindex $words 1]] ne [punvar::junctions::net [lindex $words 3]]} {
            incr left
            lappend lines $line
            continue
        }
        set parameters {}
        foreach word [lrange $words 6 end] {
            regexp {^([A-Za-z_]+)=(.*)$} $word -> key value
            if {[string tolower $key] ni $keys} {
                lappend parameters $word
            }
        }
        foreach key $keys {
            lappend parameters "$key=[format %.10g [dict get $drawn $key]]"
        }
        lappend lines [join [concat [lrange $words 0 5] $parameters]]
        incr restored
    }
    if {$restored + $left == 0} {
        error "$path holds no $model instance"
    }
    return [list "[join $lines \n]\n" $restored $left]
}

# the [[spec]] rows of a limits file
proc punvar::restore::specs {path} {
    set rows {}
    foreach table [punvar::corners::tables $path spec] {
        foreach key {name figure} {
            if {![dict exists $table $key]} {
                error "limits file $path has a \[\[spec\]\] without $key"
            }
        }
        if {![dict exists $table min] && ![dict exists $table max]} {
            error "limits file $path: spec [dict get $table name] has neither min nor max"
        }
        lappend rows $table
    }
    return $rows
}

# the rows that the restored netlist stands in for: binding rows of the
# rf bench at the corners, without the mismatch samples
proc punvar::restore::binding_rf {specs} {
    set rows {}
    foreach spec $specs {
        if {![string match rf.* [dict get $spec figure]]} {
            continue
        }
        if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
            continue
        }
        if {[dict exists $spec samples]} {
            continue
        }
        lappend rows $spec
    }
    return $rows
}

# Each row against its limit at every corner. figures maps corner to a
# dictionary of figure names. Returns one row a spec: name, the worst value,
# its corner, the limit as text, and pass or fail. A missing figure is an
# error.
proc punvar::restore::verdict {specs figures} {
    set rows {}
    foreach spec $specs {
        set name [dict get $spec name]
        set figure [lindex [split [dict get $spec figure] .] end]
        set worst ""
        set where ""
        set failed 0
        dict for {corner values} $figures {
            if {![dict exists $values $figure]} {
                error "corner $corner has no figure $figure for row $name"
            }
            set value [dict get $values $figure]
            if {![punvar::rtps::finite $value]} {
                error "corner $corner: $figure is \"$value\", not a number"
            }
            foreach bound {min max} {
                if {![dict exists $spec $bound]} {
                    continue
                }
                set limit [dict get $spec $bound]
                if {($bound eq "min" && $value < $limit) || ($bound eq "max" && $value > $limit)} {
                    set failed 1
                }
                if {$worst eq "" || ($bound eq "min" && $value < $worst) || ($bound eq "max" && $value > $worst)} {
                    set worst $value
                    set where $corner
                }
            }
        }
        if {$worst eq ""} {
            error "row $name has no corner to judge"
        }
        set limits {}
        foreach {bound word} {min "at least" max "at most"} {
            if {[dict exists $spec $bound]} {
                lappend limits "$word [dict get $spec $bound]"
            }
        }
        lappend rows [list $name $worst $where [join $limits " and "] [expr {$failed ? "fail" : "pass"}]]
    }
    return $rows
}

# A bench deck with the models of a corner and a netlist put in after its
# title line, and the line that marks a finished run at the end of its
# control section.
proc punvar::restore::deck {bench library corner netlist {nqs ""}} {
    set lines [split [punvar::ngspice::read_text $bench] \n]
    set end [lsearch -regexp -all $lines {^\.endc}]
    if {[llength $end] == 0} {
        error "bench $bench has no control section"
    }
    set lines [linsert $lines [lindex $end end] "echo $punvar::ngspice::done"]
    set text "[lindex $lines 0]\n"
    append text [join [punvar::ngspice::model_lines $library $corner $nqs] \n]\n
    append text ".temp [dict get $corner temp]\n"
    append text ".include [file normalize $netlist]\n"
    append text [join [lrange $lines 1 end] \n]
    return $text
}

# The figures of finished runs: the rf deck's from its Gamma table, the
# leak deck's from its printed line.
proc punvar::restore::rf_figures {folder} {
    set table [file join $folder gamma.txt]
    return [punvar::figures::figures [punvar::figures::read_table $table]]
}

proc punvar::restore::leak_figures {name log} {
    if {![regexp -line {^ctl_leakage_na = (\S+)\s*$} $log -> value]} {
        error "ngspice run $name printed no ctl_leakage_na"
    }
    if {![punvar::rtps::finite $value]} {
        error "ngspice run $name: ctl_leakage_na is \"$value\", not a number"
    }
    return [dict create ctl_leakage_na $value]
}

# Runs the rf and leak decks (those named in benches) on a netlist at each
# of kit_corners, and the rf deck with the acnqsmod = 1 card copy at each
# of nqs_corners, in a pool. rf names another rf deck than the bench.
# Returns {kit {corner figures} nqs {corner figures}}.
proc punvar::restore::simulate {netlist kit_corners nqs_corners root runs library workers tag {benches {rf leak}} {rf ""}} {
    if {$rf eq ""} {
        set rf [file join $root benches phase_term_rf.sp]
    }
    set leak [file join $root benches phase_term_leak.sp]
    set card ""
    if {[llength $nqs_corners] > 0} {
        set card [punvar::ngspice::nqs_card $library [file join $runs $tag cards]]
    }
    set jobs {}
    set kinds [dict create]
    set results [dict create kit {} nqs {}]
    foreach corner $kit_corners {
        set name [dict get $corner name]
        dict set results kit $name {}
        foreach {kind bench} [list rf $rf leak $leak] {
            if {$kind ni $benches} {
                continue
            }
            set job ${tag}_${kind}_$name
            lappend jobs [dict create name $job folder [file join $runs $tag $job] \
                deck [deck $bench $library $corner $netlist]]
            dict set kinds $job [list kit $kind $name]
        }
    }
    foreach corner $nqs_corners {
        set name [dict get $corner name]
        dict set results nqs $name {}
        set job ${tag}_nqs_rf_$name
        lappend jobs [dict create name $job folder [file join $runs $tag $job] \
            deck [deck $rf $library $corner $netlist $card]]
        dict set kinds $job [list nqs rf $name]
    }
    set logs [punvar::ngspice::run_pool $jobs $workers]
    dict for {job entry} $kinds {
        lassign $entry model kind name
        if {$kind eq "rf"} {
            set values [rf_figures [file join $runs $tag $job]]
        } else {
            set values [leak_figures $job [dict get $logs $job]]
        }
        dict set results $model $name [dict merge [dict get $results $model $name] $values]
    }
    return $results
}

proc punvar::restore::table {title figures names} {
    set lines [list $title]
    set header [format "%-18s" corner]
    foreach name $names {
        append header [format " %20s" $name]
    }
    lappend lines $header
    dict for {corner values} $figures {
        set line [format "%-18s" $corner]
        foreach name $names {
            append line [format " %20.4g" [dict get $values $name]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc punvar::restore::verdict_lines {rows} {
    set lines {}
    foreach row $rows {
        lassign $row name worst corner limit result
        lappend lines [format "  %-16s %-14s worst %.4g at %-18s %s" $name $limit $worst $corner $result]
    }
    return [join $lines \n]
}

# The NQS rows: the binding rf rows whose figures the NQS study holds, with
# their limits as the specification gives them
proc punvar::restore::nqs_rows {specs} {
    set rows {}
    foreach spec [binding_rf $specs] {
        if {[lindex [split [dict get $spec figure] .] end] in $punvar::size::nqs_figures} {
            lappend rows $spec
        }
    }
    if {[llength $rows] != [llength $punvar::size::nqs_figures]} {
        error "the limits give [llength $rows] of the NQS rows on [join $punvar::size::nqs_figures {, }]"
    }
    return $rows
}

# The verdict rows of the NQS rows that the sizing reported as kept by its
# trim and that fail. kept names figures; one that no NQS row carries is an
# error.
proc punvar::restore::kept_missed {verdict specs kept} {
    set missed {}
    foreach figure $kept {
        set found 0
        foreach spec $specs row $verdict {
            if {[lindex [split [dict get $spec figure] .] end] eq $figure} {
                set found 1
                if {[lindex $row 4] eq "fail"} {
                    lappend missed $row
                }
            }
        }
        if {!$found} {
            error "the design keeps \"$figure\", which is not an NQS row"
        }
    }
    return $missed
}

# The restored netlist, its runs and its tables. Returns the text to print
# and whether every binding rf row holds on the kit cards and every NQS row
# that the sizing kept holds with the acnqsmod = 1 copy.
proc punvar::restore::run {options} {
    dict with options {}
    set design [punvar::design::load $design_path]
    if {![dict exists $design nqs_kept]} {
        error "design file $design_path has no nqs_kept"
    }
    lassign [netlist $extracted $design] text restored left
    file mkdir $out
    set path [file join $out phase_term.spice]
    set channel [open $path w]
    puts -nonewline $channel "* generated by punvar restore from [file tail $extracted], the drawn junctions put back\n$text"
    close $channel

    set library [punvar::ngspice::kit_library $kit]
    set corners [punvar::corners::read $limits]
    set rows [binding_rf [specs $limits]]
    set nqs_specs [nqs_rows [specs $limits]]
    set results [simulate $path $corners [punvar::corners::named $corners $punvar::corners::nqs] \
        $root $runs $library $workers restored]
    set direct [simulate $schematic $corners {} $root $runs $library $workers schematic rf]

    foreach {file source figures} [list figures.tcl [file tail $path] [dict get $results kit] \
            schematic.tcl [file tail $schematic] [dict get $direct kit]] {
        set saved [open [file join $out $file] w]
        puts $saved "# generated by punvar restore: kit-card figures of $source per corner"
        puts $saved "set figures [list $figures]"
        close $saved
    }

    set names {phase_range_deg loss_variation_db loss_mean_db phase_error_deg phase_span_mid_deg ctl_leakage_na}
    set kit_rows [verdict $rows [dict get $results kit]]
    set lines {}
    lappend lines "restored netlist $path: $restored fingers given their drawn junctions, $left left as extracted"
    lappend lines [table "kit cards, $restored fingers restored (punvar restore, rf and leak decks)" [dict get $results kit] $names]
    lappend lines "binding rf rows on the kit cards:" [verdict_lines $kit_rows]

    set beside [dict create]
    dict for {corner values} [dict get $results nqs] {
        set merged [dict create]
        foreach name {phase_range_deg loss_variation_db loss_mean_db phase_error_deg phase_span_mid_deg} {
            dict set merged "$name kit" [dict get $results kit $corner $name]
            dict set merged "$name nqs" [dict get $values $name]
        }
        dict set beside $corner $merged
    }
    set nqs_names {}
    foreach name {phase_range_deg loss_variation_db loss_mean_db phase_error_deg phase_span_mid_deg} {
        lappend nqs_names "$name kit" "$name nqs"
    }
    lappend lines [table "acnqsmod = 1 copy of the cards beside the kit cards (punvar restore, rf deck)" $beside $nqs_names]
    set nqs_verdict [verdict $nqs_specs [dict get $results nqs]]
    set missed [kept_missed $nqs_verdict $nqs_specs [dict get $design nqs_kept]]
    lappend lines "NQS rows with acnqsmod = 1 at [join $punvar::corners::nqs {, }]\
        (the kit cards gate sign-off; a row kept by the sizing's trim must hold):" \
        [verdict_lines $nqs_verdict]
    if {[llength [dict get $design nqs_kept]] == 0} {
        lappend lines "  the sizing's trim kept no NQS row"
    } else {
        lappend lines "  kept by the sizing's trim: [join [dict get $design nqs_kept] {, }]"
    }
    foreach row $missed {
        lappend lines "  MISSED: [lindex $row 0] was kept by the sizing's trim"
    }

    lappend lines [table "the schematic netlist, with the same junctions and no wiring (punvar restore, rf deck)" \
        [dict get $direct kit] [lrange $names 0 4]]
    set compare [dict create "restored tt" [dict get $results kit tt] "schematic tt" [dict get $direct kit tt]]
    lappend lines [table "the schematic netlist at tt beside the restored one" $compare [lrange $names 0 4]]
    set saved [open [file join $out nqs.tcl] w]
    puts $saved "# generated by punvar restore: acnqsmod = 1 figures of [file tail $path] per corner"
    puts $saved "set figures [list [dict get $results nqs]]"
    close $saved

    set holds [expr {[llength [lsearch -all -index 4 $kit_rows fail]] == 0 && [llength $missed] == 0}]
    return [list [join $lines \n] $holds]
}

# the binding rows of both benches at the corners, without the mismatch
# samples
proc punvar::restore::binding_benches {specs} {
    set rows [binding_rf $specs]
    foreach spec $specs {
        if {[string match leak.* [dict get $spec figure]] && ![dict exists $spec samples] \
                && !([dict exists $spec stretch] && [dict get $spec stretch] eq "true")} {
            lappend rows $spec
        }
    }
    return $rows
}

# The rf bench with its control grid cut to the first points, so that the
# last point lies at (points - 1) times the 0.05 V step. The bench must
# name its 67 points in its vectors and in one loop.
proc punvar::restore::cut_bench {text points} {
    set full $punvar::characterise::points
    set vectors [regexp -all "vector\\($full\\)" $text]
    set loops [regexp -all "while i < $full\\M" $text]
    if {$vectors == 0 || $loops != 1} {
        error "the rf bench names its $full control points in $vectors vectors and $loops loops, not in vectors and one loop"
    }
    if {![string is integer -strict $points] || $points < 2 || $points > $full} {
        error "the control grid can't be cut to $points points"
    }
    regsub -all "vector\\($full\\)" $text "vector($points)" text
    regsub -all "while i < $full\\M" $text "while i < $points" text
    return $text
}

proc punvar::restore::figure_format {figure} {
    return [expr {[string match phase_* $figure] ? "%.2f" : ($figure eq "ctl_leakage_na" ? "%.3g" : "%.3f")}]
}

# The crossing run: the restored netlist's rf and leak decks at every
# corner of the crossing grid, and the rf deck with the control cut to 0
# to 3.0 V at the worst corner of each binding rf row. Returns the tables
# and whether every binding row holds at every crossing, cut or not.
proc punvar::restore::crossings {options} {
    dict with options {}
    set start [clock milliseconds]
    set steps [expr {$cut_volts / $punvar::characterise::step}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "the control cut $cut_volts V is not on the grid of $punvar::characterise::step V"
    }
    set cut_points [expr {int(round($steps)) + 1}]
    set design [punvar::design::load $design_path]
    lassign [netlist $extracted $design] text restored left
    file mkdir $out
    set path [file join $out phase_term.spice]
    set channel [open $path w]
    puts -nonewline $channel "* generated by punvar crossings from [file tail $extracted], the drawn junctions put back\n$text"
    close $channel

    set library [punvar::ngspice::kit_library $kit]
    set grid [punvar::corners::grid [punvar::corners::read $limits]]
    set specs [binding_benches [specs $limits]]
    set results [dict get [simulate $path $grid {} $root $runs $library $workers crossings] kit]
    set rows [verdict $specs $results]

    # the control cut at the worst corner of each rf row
    set bench [file join $runs crossings phase_term_rf_cut.sp]
    file mkdir [file dirname $bench]
    set channel [open $bench w]
    puts -nonewline $channel [cut_bench [punvar::ngspice::read_text [file join $root benches phase_term_rf.sp]] $cut_points]
    close $channel
    set worst {}
    foreach spec $specs row $rows {
        if {[string match rf.* [dict get $spec figure]] && [lindex $row 2] ni $worst} {
            lappend worst [lindex $row 2]
        }
    }
    set cut_corners [lmap corner $grid {expr {[dict get $corner name] in $worst ? $corner : [continue]}}]
    set cut [dict get [simulate $path $cut_corners {} $root $runs $library $workers crossings_cut rf $bench] kit]
    set rf_specs [binding_rf $specs]
    set cut_rows [verdict $rf_specs $cut]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set names {phase_range_deg loss_variation_db loss_mean_db phase_error_deg ctl_leakage_na}
    set table [list [list corner process passives "temp (C)" {*}$names]]
    foreach corner $grid {
        set name [dict get $corner name]
        set line [list $name [dict get $corner process] [dict get $corner res] [dict get $corner temp]]
        foreach figure $names {
            lappend line [format [figure_format $figure] [dict get $results $name $figure]]
        }
        lappend table $line
    }
    set verdicts [list {row limit worst "at crossing" verdict}]
    foreach row $rows spec $specs {
        lassign $row name value where limit result
        set figure [lindex [split [dict get $spec figure] .] end]
        lappend verdicts [list $name $limit [format [figure_format $figure] $value] $where $result]
    }
    set cut_table [list [list crossing {*}[lrange $names 0 3]]]
    dict for {name values} $cut {
        set line [list $name]
        foreach figure [lrange $names 0 3] {
            lappend line [format [figure_format $figure] [dict get $values $figure]]
        }
        lappend cut_table $line
    }
    set cut_verdicts [list {row limit worst "at crossing" verdict}]
    foreach row $cut_rows spec $rf_specs {
        lassign $row name value where limit result
        set figure [lindex [split [dict get $spec figure] .] end]
        lappend cut_verdicts [list $name $limit [format [figure_format $figure] $value] $where $result]
    }
    set corners_text [join [lmap corner $grid {dict get $corner name}] {, }]
    set lines [list ".. generated by punvar crossings from the restored netlist, do not edit" "" \
        "Crossing grid" "-------------" "" \
        "The restored netlist ($restored fingers given their drawn junctions) run with the rf and leak benches\
        at [llength $grid] crossings (\`\`make crossings\`\`, \`\`punvar crossings\`\`), the control over 0 to 3.3 V:" "" \
        [punvar::size::rst_table $table] "" \
        "The worst crossing of each binding row:" "" [punvar::size::rst_table $verdicts] "" \
        "Control cut to 0 to [format %.1f $cut_volts] V" "--------------------------" "" \
        "The rf bench with its control grid cut to $cut_points points (0 to [format %.1f $cut_volts] V) at the worst\
        crossing of each binding rf row:" "" [punvar::size::rst_table $cut_table] "" \
        [punvar::size::rst_table $cut_verdicts]]
    file mkdir [file dirname $table_path]
    set channel [open $table_path w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel

    set holds [expr {[llength [lsearch -all -index 4 $rows fail]] == 0 && [llength [lsearch -all -index 4 $cut_rows fail]] == 0}]
    set text [join [list [punvar::size::rst_table $verdicts] [punvar::size::rst_table $cut_table] \
        [punvar::size::rst_table $cut_verdicts]] \n]
    return [list $text $holds $seconds [llength $grid] [dict size $cut]]
}
