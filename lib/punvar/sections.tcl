namespace eval punvar::sections {
    variable device sky130_fd_pr__nfet_g5v0d10v5
    variable count 4
    variable shortest_um 0.5
    variable frequency 2.44e9
    variable biases {0.9 3.3}
    variable corner {name tt process tt res typ cap typ temp 27}

    # Re(Z acnqsmod = 1) / Re(Z sections) at the last bias. The sections
    # must be at least as lossy as the acnqsmod = 1 card, so 1.0 is the
    # upper bound. The lower bound sits above half the ratio measured on the
    # design's finger, so that a halving fails.
    variable bounds {0.5 1.0}

    # the three runs, in the order of the table
    variable cases {nqs kit sections}
    variable titles {nqs "acnqsmod = 1" kit "kit card" sections "4 sections"}

    namespace export section_length deck read_case ratio judge run
}

# The gate length of one section. A section shorter than the kit's shortest
# gate length would fall outside every bin of the card.
proc punvar::sections::section_length {l} {
    variable count
    variable shortest_um
    variable device
    if {![punvar::rtps::finite $l] || $l <= 0} {
        error "gate length \"$l\" is not a positive number"
    }
    set length [expr {double($l) / $count}]
    if {$length < $shortest_um - 1e-9} {
        error "a finger of L $l um cut into $count sections gives L [format %g $length] um, below the shortest gate length $shortest_um um of $device"
    }
    return [format %g $length]
}

# One deck per case. The gate is driven through a 1 V ac source with source,
# drain and body at ground, so the gate current is the admittance.
proc punvar::sections::deck {case w l library {nqs ""}} {
    variable device
    variable count
    variable frequency
    variable biases
    variable corner
    variable titles
    if {![dict exists $titles $case]} {
        error "unknown case \"$case\", not one of [join [dict keys $titles] {, }]"
    }
    if {($case eq "nqs") != ($nqs ne "")} {
        error "the acnqsmod = 1 card copy goes with the case nqs alone"
    }
    set length [section_length $l]

    set text "sections: one finger of $device, W $w um, L $l um, [dict get $titles $case]\n"
    append text [join [punvar::ngspice::model_lines $library $corner $nqs] \n]\n
    append text ".temp [dict get $corner temp]\n"
    append text "VG g 0 dc 0 ac 1\n"
    append text "* Every instance has zero junction area and perimeter, so the three decks\n"
    append text "* differ only in the channel.\n"
    set junctions "nf=1 ad=0 as=0 pd=0 ps=0"
    if {$case eq "sections"} {
        append text "* The section ends inside the channel have no diffusion squares (nrd, nrs = 0),\n"
        append text "* so the cut finger keeps the diffusion resistance of the whole one.\n"
        set nodes [list 0]
        for {set i 1} {$i < $count} {incr i} {
            lappend nodes c$i
        }
        lappend nodes 0
        for {set i 1} {$i <= $count} {incr i} {
            set drain [lindex $nodes [expr {$i - 1}]]
            set source [lindex $nodes $i]
            set squares ""
            if {$i > 1} {
                append squares " nrd=0"
            }
            if {$i < $count} {
                append squares " nrs=0"
            }
            append text "XS$i $drain g $source 0 $device w=$w l=$length $junctions$squares\n"
        }
    } else {
        append text "XF 0 g 0 0 $device w=$w l=$l $junctions\n"
    }

    append text ".control\n"
    append text "foreach vctl [join $biases]\n"
    append text "alter vg dc = \$vctl\n"
    append text "ac lin 1 $frequency $frequency\n"
    append text "echo point \$vctl\n"
    append text "let g = real(-i(vg))\n"
    append text "let b = imag(-i(vg))\n"
    append text "print g b\n"
    append text "destroy\n"
    append text "end\n"
    append text "echo $punvar::ngspice::done\n"
    append text ".endc\n.end\n"
    return $text
}

# R (ohm), C (F) and Q of one case at each bias, from the log that its run
# wrote. The log must be finished, clean and hold every bias exactly once.
proc punvar::sections::read_case {name path} {
    variable biases
    variable frequency
    if {![file readable $path]} {
        error "ngspice run $name left no output $path"
    }
    set log [punvar::ngspice::read_text $path]
    punvar::ngspice::check_log $name $log

    set printed [dict create]
    foreach {point values} [punvar::ngspice::read_prints $name $log] {
        if {![punvar::rtps::finite $point]} {
            error "ngspice run $name: can't read the point \"$point\""
        }
        set key [format %.2f $point]
        if {[dict exists $printed $key]} {
            error "ngspice run $name: Vctl $key V is printed twice"
        }
        dict set printed $key $values
    }

    set omega [expr {2 * acos(-1) * $frequency}]
    set result [dict create]
    foreach vctl $biases {
        set key [format %.2f $vctl]
        foreach item {g b} {
            if {![dict exists $printed $key $item]} {
                error "ngspice run $name printed no $item at Vctl $key V"
            }
        }
        set y [list [dict get $printed $key g] [dict get $printed $key b]]
        if {[punvar::complex::abs2 $y] == 0.0} {
            error "ngspice run $name: the gate draws no current at Vctl $key V"
        }
        lassign [punvar::complex::div {1.0 0.0} $y] r x
        if {$x >= 0} {
            error "ngspice run $name: the gate is not capacitive at Vctl $key V"
        }
        if {$r <= 0} {
            error "ngspice run $name: Re(Z) is $r ohm at Vctl $key V, not positive"
        }
        dict set result $key [dict create r $r c [expr {-1.0 / ($omega * $x)}] q [expr {abs($x) / $r}]]
    }
    return $result
}

# Re(Z acnqsmod = 1) / Re(Z sections) at the last bias of results, a
# dictionary of read_case results by case
proc punvar::sections::ratio {results} {
    variable biases
    set key [format %.2f [lindex $biases end]]
    foreach case {nqs sections} {
        if {![dict exists $results $case $key r]} {
            error "the case $case has no Re(Z) at Vctl $key V"
        }
        set value [dict get $results $case $key r]
        if {![punvar::rtps::finite $value] || $value <= 0} {
            error "Re(Z) of the case $case at Vctl $key V is \"$value\""
        }
    }
    return [expr {double([dict get $results nqs $key r]) / [dict get $results sections $key r]}]
}

# 1 if the ratio lies within the bounds, both included, and 0 if not
proc punvar::sections::judge {ratio} {
    variable bounds
    if {![punvar::rtps::finite $ratio]} {
        error "the ratio \"$ratio\" is not a number"
    }
    lassign $bounds low high
    return [expr {$ratio >= $low && $ratio <= $high}]
}

proc punvar::sections::table {results w l ratio holds} {
    variable cases
    variable titles
    variable biases
    variable bounds
    variable device
    variable corner
    variable frequency
    set lines [list [format "sections: one finger of %s, W %g um, L %g um, nf 1, at %s (%g C), %g GHz" \
        $device $w $l [dict get $corner name] [dict get $corner temp] [expr {$frequency / 1e9}]]]
    lappend lines [format "%-14s %8s %10s %8s %8s" case "Vctl V" "R ohm" "C fF" Q]
    foreach case $cases {
        foreach vctl $biases {
            set values [dict get $results $case [format %.2f $vctl]]
            lappend lines [format "%-14s %8.2f %10.2f %8.2f %8.2f" [dict get $titles $case] $vctl \
                [dict get $values r] [expr {[dict get $values c] * 1e15}] [dict get $values q]]
        }
    }
    lassign $bounds low high
    lappend lines [format "ratio Re(Z acnqsmod = 1) / Re(Z 4 sections) at %.2f V = %.3f, bounds %.1f to %.1f: %s" \
        [lindex $biases end] $ratio $low $high [expr {$holds ? "holds" : "MISSED"}]]
    return [join $lines \n]
}

# Runs the three cases on the finger of a design at tt, each in its own
# folder under runs/sections. Returns the table, the results by case, the
# ratio and whether it holds.
proc punvar::sections::run {design_path runs {kit ""} {workers 1}} {
    variable cases
    set design [punvar::design::load $design_path]
    set w [dict get $design w]
    set l [dict get $design l]
    if {![punvar::rtps::finite $w] || $w <= 0} {
        error "design file $design_path: finger width \"$w\" is not a positive number"
    }
    section_length $l
    set library [punvar::ngspice::kit_library $kit]
    set folder [file join $runs sections]
    set card [punvar::ngspice::nqs_card $library [file join $folder cards]]

    set jobs {}
    foreach case $cases {
        set nqs [expr {$case eq "nqs" ? $card : ""}]
        lappend jobs [dict create name sections_$case folder [file join $folder $case] \
            deck [deck $case $w $l $library $nqs]]
    }
    punvar::ngspice::run_pool $jobs $workers

    set results [dict create]
    foreach case $cases {
        dict set results $case [read_case sections_$case [file join $folder $case run.log]]
    }
    set ratio [ratio $results]
    set holds [judge $ratio]
    return [list [table $results $w $l $ratio $holds] $results $ratio $holds]
}
