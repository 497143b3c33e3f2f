namespace eval punvar::study {
    # the NQS rows, the project's own
    variable nqs_rows {loss_variation_db 1.0 loss_mean_db 3.0}
    # the kit's shortest gate length of the thick-oxide devices, which sets
    # how many sections a finger can be cut into, and the most sections
    variable shortest_um 0.5
    variable most_sections 4
    variable figures {phase_range_deg loss_variation_db loss_mean_db phase_span_mid_deg}

    namespace export sections_of sectioned verdicts best run
}

# How many series sections a finger of gate length l is cut into: as many
# as keep every section at the kit's shortest gate length or longer, at
# most most_sections. 1 means that no sectioned run is possible.
proc punvar::study::sections_of {l} {
    variable shortest_um
    variable most_sections
    if {![punvar::rtps::finite $l] || $l <= 0} {
        error "gate length \"$l\" is not a positive number"
    }
    return [expr {min($most_sections, int(floor($l / $shortest_um + 1e-9)))}]
}

# A netlist with every thick-oxide finger cut into count series sections of
# L/count on the kit card: the first section keeps the drain's junction,
# the last the source's, and the nodes inside the channel have none (ad,
# as, pd, ps and nrd, nrs zero), as in punvar sections. A finger line
# without L or W, or a count below 2, fails.
proc punvar::study::sectioned {text count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "a finger is cut into at least 2 sections, not \"$count\""
    }
    set lines {}
    set cut 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_g5v0d10v5)\s+(.*)$} \
                $line -> name d g s b model rest]} {
            if {[regexp -nocase {^X\S*\s.*sky130_fd_pr__[np]fet_} $line]} {
                error "a finger line that the sections can't read: $line"
            }
            lappend lines $line
            continue
        }
        set parameters [dict create]
        foreach word [regexp -all -inline {\S+} $rest] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                error "a finger parameter that the sections can't read: \"$word\" in $line"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach key {l w} {
            if {![dict exists $parameters $key] || ![punvar::rtps::finite [dict get $parameters $key]]} {
                error "a finger without a number for [string toupper $key]: $line"
            }
        }
        set length [expr {[dict get $parameters l] / double($count)}]
        set nodes [list $d]
        for {set i 1} {$i < $count} {incr i} {
            lappend nodes ${name}_c$i
        }
        lappend nodes $s
        for {set i 1} {$i <= $count} {incr i} {
            set section [dict replace $parameters l [format %.6g $length]]
            if {$i > 1} {
                dict set section ad 0
                dict set section pd 0
                dict set section nrd 0
            }
            if {$i < $count} {
                dict set section as 0
                dict set section ps 0
                dict set section nrs 0
            }
            set words {}
            dict for {key value} $section {
                lappend words $key=$value
            }
            lappend lines "${name}_s$i [lindex $nodes [expr {$i - 1}]] $g [lindex $nodes $i] $b $model [join $words]"
        }
        incr cut
    }
    if {$cut == 0} {
        error "the netlist holds no thick-oxide finger to cut into sections"
    }
    return [join $lines \n]
}

# The verdicts of one attempt from its figures by card: kit {corner
# figures}, and nqs and sections likewise at the NQS corners (sections
# may be empty). Rows are the binding rows {figure bound guarded limit}
# of punvar size. Returns a dictionary: met and missed (lists of row
# names), worst {name {value corner}}.
proc punvar::study::verdicts {figures rows} {
    variable nqs_rows
    set met {}
    set missed {}
    set worst [dict create]
    foreach card {kit nqs} {
        if {![dict exists $figures $card] || [dict size [dict get $figures $card]] == 0} {
            error "the attempt has no $card figures"
        }
    }
    dict for {card by_corner} $figures {
        dict for {corner values} $by_corner {
            foreach figure [concat [lmap row $rows {lindex $row 0}] [dict keys $nqs_rows]] {
                if {![dict exists $values $figure] || ![punvar::rtps::finite [dict get $values $figure]]} {
                    error "the $card figures at $corner have no number for $figure"
                }
            }
        }
    }
    foreach row $rows {
        lassign $row figure bound guarded
        lassign [punvar::figures::worst_at [dict get $figures kit] $figure $bound] value corner
        dict set worst kit_$figure [list $value $corner]
        set ok [expr {$bound eq "min" ? $value >= $guarded : $value <= $guarded}]
        lappend [expr {$ok ? "met" : "missed"}] kit_$figure
    }
    foreach card {nqs sections} {
        if {![dict exists $figures $card] || [dict size [dict get $figures $card]] == 0} {
            continue
        }
        dict for {figure limit} $nqs_rows {
            lassign [punvar::figures::worst_at [dict get $figures $card] $figure max] value corner
            dict set worst ${card}_$figure [list $value $corner]
            lappend [expr {$value <= $limit ? "met" : "missed"}] ${card}_$figure
        }
    }
    return [dict create met $met missed $missed worst $worst]
}

# The best of the attempts {name verdicts}: the one that meets the most
# rows, and of those the one with the largest worst-corner kit phase range
proc punvar::study::best {attempts} {
    set best ""
    foreach {name verdicts} $attempts {
        set met [llength [dict get $verdicts met]]
        set phase [lindex [dict get $verdicts worst kit_phase_range_deg] 0]
        if {$best eq "" || $met > $best_met || ($met == $best_met && $phase > $best_phase)} {
            set best $name
            set best_met $met
            set best_phase $phase
        }
    }
    if {$best eq ""} {
        error "no attempt to choose from"
    }
    return $best
}

# The attempts file: a dictionary of name {form l w ratio text}
proc punvar::study::attempts {path} {
    set attempts [punvar::design::read_data $path "attempts file" attempts]
    if {[dict size $attempts] < 3} {
        error "the attempts file $path holds [dict size $attempts] attempts, the study needs at least 3"
    }
    dict for {name attempt} $attempts {
        foreach key {form l w ratio text} {
            if {![dict exists $attempt $key]} {
                error "attempt $name of $path has no $key"
            }
        }
        if {[dict get $attempt form] ni $punvar::size::forms} {
            error "attempt $name of $path has the form [dict get $attempt form], not one of [join $punvar::size::forms {, }]"
        }
    }
    return $attempts
}

# the figures of a netlist's runs with the sectioned copy at the NQS
# corners, or an empty dictionary where the gate is too short to cut
proc punvar::study::sectioned_runs {netlist l nqs_corners root runs library workers tag} {
    set count [sections_of $l]
    if {$count < 2} {
        return [dict create]
    }
    set text [punvar::ngspice::read_text $netlist]
    set path [file rootname $netlist]_sections.spice
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel "* written by punvar study: [file tail $netlist] with every finger cut into $count sections\n"
    puts -nonewline $channel "[sectioned $text $count]\n"
    close $channel
    set results [punvar::restore::simulate $path $nqs_corners {} $root $runs $library $workers $tag rf]
    return [dict get $results kit]
}

# one table of an attempt: a row a card and corner, with the predicted,
# lumped and, for the drawn attempt, restored figures
proc punvar::study::table {predicted lumped restored} {
    set header [list card corner "phase pred" "phase lumped" "lv pred" "lv lumped" "mean pred" "mean lumped" \
        "mid span lumped"]
    set drawn [expr {[dict size $restored] > 0}]
    if {$drawn} {
        lappend header "phase restored" "lv restored" "mean restored" "mid span restored"
    }
    set rows {}
    foreach {card title} {kit kit nqs "acnqsmod = 1" sections sections} {
        if {![dict exists $lumped $card]} {
            continue
        }
        dict for {corner values} [dict get $lumped $card] {
            set row [list $title $corner]
            foreach figure {phase_range_deg loss_variation_db loss_mean_db} format {%.2f %.3f %.3f} {
                if {[dict exists $predicted $card $corner]} {
                    lappend row [format $format [dict get $predicted $card $corner $figure]]
                } else {
                    lappend row -
                }
                lappend row [format $format [dict get $values $figure]]
            }
            lappend row [format %.2f [dict get $values phase_span_mid_deg]]
            if {$drawn} {
                if {[dict exists $restored $card $corner]} {
                    set values [dict get $restored $card $corner]
                    foreach figure {phase_range_deg loss_variation_db loss_mean_db phase_span_mid_deg} \
                            format {%.2f %.3f %.3f %.2f} {
                        lappend row [format $format [dict get $values $figure]]
                    }
                } else {
                    lappend row - - - -
                }
            }
            lappend rows $row
        }
    }
    return [punvar::figures::rst_table [list $header {*}$rows]]
}

proc punvar::study::worst_text {verdicts key format {unit ""}} {
    if {![dict exists $verdicts worst $key]} {
        return "not run"
    }
    lassign [dict get $verdicts worst $key] value corner
    return "[format $format $value][expr {$unit eq "" ? "" : " $unit"}] at $corner"
}

# punvar study: each attempt's geometry searched as punvar size searches
# it, its least block (or best failing count) predicted on both cards,
# written as a lumped schematic and run at every corner on the kit cards,
# at the NQS corners with acnqsmod = 1 and with its fingers cut into
# sections, and the best attempt drawn, extracted, restored and run alike
proc punvar::study::run {options} {
    variable figures
    dict with options {}
    set start [clock milliseconds]
    set context [punvar::size::context $options]
    set rows [dict get $context rows]
    set fits [dict get $context fits]
    set nqs_fits [dict get $context nqs_fits]
    set table [dict get $fits resistor]
    set library [punvar::ngspice::kit_library $kit]
    set corners [punvar::corners::read $limits]
    set names [lmap corner $corners {dict get $corner name}]
    set nqs_corners [punvar::corners::named $corners $punvar::corners::nqs]
    set stretch ""
    foreach spec [punvar::corners::specs $limits] {
        if {[dict get $spec name] eq "phase_range_stretch"} {
            set stretch [dict get $spec min]
        }
    }
    if {$stretch eq ""} {
        error "the limits file $limits has no phase_range_stretch row"
    }

    set attempts [attempts $attempts_path]
    set results [dict create]
    set ranked {}
    dict for {name attempt} $attempts {
        set state [punvar::size::state_of $context [list [dict get $attempt form] [dict get $attempt l] \
            [dict get $attempt w] [dict get $attempt ratio]]]
        set result [punvar::size::search $state [dict get $context base] $rows [dict get $context area_limit]]
        set design [punvar::forms::design_of $result $table]
        set form [dict get $design form]
        set predicted [dict create \
            kit [punvar::predict::design_figures $design [dict get $fits $form] $names] \
            nqs [punvar::predict::design_figures $design [dict get $nqs_fits $form] $punvar::corners::nqs]]
        set folder [file join $out $name]
        set lumped_path [punvar::schematic::lumped_files $root $design $folder "punvar study"]
        set simulated [punvar::restore::simulate $lumped_path $corners $nqs_corners $root $runs $library \
            $workers study_$name rf]
        set lumped [dict create kit [dict get $simulated kit] nqs [dict get $simulated nqs] \
            sections [sectioned_runs $lumped_path [dict get $design l] $nqs_corners $root $runs $library \
                $workers study_${name}_sections]]
        set verdicts [verdicts $lumped $rows]
        dict set results $name [dict create attempt $attempt design $design predicted $predicted \
            lumped $lumped verdicts $verdicts restored {}]
        lappend ranked $name $verdicts
    }

    # the best attempt, drawn and restored
    set chosen [best $ranked]
    set design [dict get $results $chosen design]
    set folder [file join $out ${chosen}_drawn]
    set extracted [punvar::compare::draw_and_extract $root $design $folder]
    lassign [punvar::restore::netlist $extracted $design] text
    set restored_path [file join $folder restored.spice]
    set channel [open $restored_path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel "* $chosen, drawn, extracted and restored, written by punvar study\n$text\n"
    close $channel
    set simulated [punvar::restore::simulate $restored_path $corners $nqs_corners $root $runs $library \
        $workers study_${chosen}_restored rf]
    set restored [dict create kit [dict get $simulated kit] nqs [dict get $simulated nqs] \
        sections [sectioned_runs $restored_path [dict get $design l] $nqs_corners $root $runs $library \
            $workers study_${chosen}_restored_sections]]
    dict set results $chosen restored $restored
    dict set results $chosen restored_verdicts [verdicts $restored $rows]

    set text [tables $results $chosen $rows $stretch $names]
    file mkdir [file dirname $table_path]
    set channel [open $table_path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return [list $results $chosen [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# the generated tables of the study
proc punvar::study::tables {results chosen rows stretch names} {
    variable nqs_rows
    set guarded [lindex [lsearch -inline -index 0 $rows phase_range_deg] 2]
    set parts [list ".. generated by punvar study from design/nqs_attempts.tcl, do not edit" "" \
        "Attempts" "--------" "" \
        "Made by \`\`punvar study\`\` (\`\`make study\`\`) on the kit and acnqsmod = 1 fits and on ngspice runs of\
        each attempt's lumped schematic (the schematic netlist with the floorplan model's lumps): on the kit\
        cards at every locked corner ([join $names {, }]), with acnqsmod = 1 at [join $punvar::corners::nqs {, }], and on\
        the kit cards with every finger cut into series sections at the same four corners where its gate is\
        at least twice the kit's shortest 0.5 um. Each attempt is the least block, or the best failing count,\
        that the search of \`\`punvar size\`\` finds for its geometry. The binding rows are held with their\
        guard bands (phase range at least [format %.1f $guarded] deg guarded); the NQS rows are loss variation\
        at most [dict get $nqs_rows loss_variation_db] dB and mean loss at most [dict get $nqs_rows loss_mean_db] dB.\
        The stretch row asks for $stretch deg of phase range." ""]
    set header {attempt design "area um2" "kit phase deg" "kit lv dB" "kit mean dB" "stretch short deg" \
        "nqs lv dB" "nqs mean dB" "sections lv dB" "sections mean dB" "rows met"}
    set summary {}
    dict for {name entry} $results {
        set design [dict get $entry design]
        set verdicts [dict get $entry verdicts]
        set phase [lindex [dict get $verdicts worst kit_phase_range_deg] 0]
        set met [llength [dict get $verdicts met]]
        set all [expr {$met + [llength [dict get $verdicts missed]]}]
        lappend summary [list $name [describe $design] [format %.0f [punvar::floorplan::area $design]] \
            [worst_text $verdicts kit_phase_range_deg %.2f] [worst_text $verdicts kit_loss_variation_db %.3f] \
            [worst_text $verdicts kit_loss_mean_db %.3f] [format %.2f [expr {$stretch - $phase}]] \
            [worst_text $verdicts nqs_loss_variation_db %.3f] [worst_text $verdicts nqs_loss_mean_db %.3f] \
            [worst_text $verdicts sections_loss_variation_db %.3f] [worst_text $verdicts sections_loss_mean_db %.3f] \
            "$met of $all"]
    }
    lappend parts [punvar::figures::rst_table [list $header {*}$summary]] "" \
        "The worst figures are those of the lumped schematic. The best attempt, the one that meets the most rows\
        and then has the largest worst-corner kit phase range, is $chosen; it is drawn by the layout script,\
        extracted with \`\`signoff extract\`\`, restored and run alike (restored columns)." ""
    dict for {name entry} $results {
        set title "$name: [describe [dict get $entry design]]"
        lappend parts $title [string repeat - [string length $title]] "" \
            "The attempt: [dict get $entry attempt text]." ""
        if {[dict exists $entry restored_verdicts]} {
            set verdicts [dict get $entry restored_verdicts]
            lappend parts "Restored, worst: kit phase range [worst_text $verdicts kit_phase_range_deg %.2f deg],\
                loss variation [worst_text $verdicts kit_loss_variation_db %.3f dB],\
                mean loss [worst_text $verdicts kit_loss_mean_db %.3f dB]; acnqsmod = 1 loss variation\
                [worst_text $verdicts nqs_loss_variation_db %.3f dB], mean loss [worst_text $verdicts nqs_loss_mean_db %.3f dB];\
                sections loss variation [worst_text $verdicts sections_loss_variation_db %.3f dB], mean loss\
                [worst_text $verdicts sections_loss_mean_db %.3f dB]; rows met [llength [dict get $verdicts met]] of\
                [expr {[llength [dict get $verdicts met]] + [llength [dict get $verdicts missed]]}]." ""
        }
        if {![dict exists $entry lumped sections] || [dict size [dict get $entry lumped sections]] == 0} {
            lappend parts "The sectioned runs are not run: L = [dict get $entry design l] um cut in two would fall\
                below the kit's shortest gate length of 0.5 um." ""
        }
        lappend parts [table [dict get $entry predicted] [dict get $entry lumped] [dict get $entry restored]] ""
    }
    return [join $parts \n]
}

proc punvar::study::describe {design} {
    set text "[dict get $design form] W [format %g [dict get $design w]] um, L [format %g [dict get $design l]] um,\
        [dict get $design fingers] fingers, Rp [string map {sky130_fd_pr__res_high_po_ {}} [dict get $design rp_model]]\
        l = [dict get $design rp_l] um"
    if {[dict exists $design mim_l]} {
        append text ", MIM [dict get $design mim_w] by [dict get $design mim_l] um"
    }
    return $text
}
